# rx16 lane bring-up at the typical corner

The lane was first closed on behavioural blocks (benches/bringup/behavioural.sp: XSPICE gates,
ideal switches and transfer functions, the same subcircuits and ports as cells/), then each block
was swapped for its transistor netlist and the lane rerun at tt. Each row is one run of
`python3 benches/lane.py --corner tt --behavioural LIST` (schematic for the swapped blocks,
behavioural for the rest): 16 preamble bits and 127 PRBS7 bits, codes from the bench's own block
runs. Bring-up runs are never the signed-off lane.

| step | transistor blocks | behavioural blocks | bit errors / bits | inner eye (mV) | h0, h1 (mV) | note |
|---|---|---|---|---|---|---|
| 1 | none | all | 30 / 127 | 241.6 | 143.3, 16.5 | the behavioural demux paired each even bit with the wrong odd bit: it took de on ck0's rising edge, where de is changing |
| 2 | none | all | 0 / 127 | 241.6 | 143.3, 16.5 | demux takes de while it holds (ck0 low) and do while ck180 is low; error path 0 of 118 mismatched |
| 3 | rx_term, ctle, bias | th, slicer, dfe_sel, demux, pi, clkgen | 0 / 127 | 241.3 | 147.5, 28.7 | error path 0 of 119 mismatched |
| 4 | rx_term, ctle, bias, th, slicer | dfe_sel, demux, pi, clkgen | 0 / 127 | 200.7 | 126.4, 53.1 | h1 at the slicer inputs is five times the CTLE output's (9.9 mV): the T/H pair's memory (DR-10); thresholds from the CTLE output's h1 still left 0 errors. Error path: 3 of 118 mismatched, all samples 6-11 mV below the error threshold (guard then 5 mV, since 15 mV) |
| 5 | rx_term, ctle, bias, th, slicer, dfe_sel, demux | pi, clkgen | 0 / 127 | 219.9 | 136.2, 43.1 | error path 0 of 107 mismatched |
| 6 | all | none | 0 / 127 | 236.5 | 144.7, 23.5 | the whole transistor lane; error path 0 of 102 mismatched; 0.195 pJ/b; the lane's transient took 23 minutes on one core |
