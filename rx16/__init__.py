"""rx16's own Python: bench stimulus, channel fit and the lane's measurements."""
