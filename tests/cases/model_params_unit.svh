// rx16 model: hand-written parameters with round numbers, for the model's unit tests
// (tests/test_model_units.py); not a corner's.
localparam real DT = 1.953125e-12;
localparam int CH_N = 34;              // a channel of its own: a flat UI-wide pulse of 0.5, 1 ns on
localparam real CH_T0 = 1.0e-9;
localparam real CH_P [0:CH_N-1] = '{0.0, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.0};
localparam real CH_PL [0:CH_N-1] = '{0.0, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.0};
localparam real TX_T0 = 1.0e-10;
localparam real CTLE_TD [0:3] = '{0.0, 0.0, 0.0, 0.0};
localparam real CTLE_PRE [0:3][0:2] = '{'{-6.0e12, -1.0e12, -1.0e12}, '{-6.0e12, -1.0e12, -1.0e12}, '{-6.0e12, -1.0e12, -1.0e12}, '{-6.0e12, -1.0e12, -1.0e12}};
localparam real CTLE_PIM [0:3][0:2] = '{'{0.0, 1.0e12, -1.0e12}, '{0.0, 1.0e12, -1.0e12}, '{0.0, 1.0e12, -1.0e12}, '{0.0, 1.0e12, -1.0e12}};
localparam real CTLE_RRE [0:3][0:2] = '{'{6.0e12, 0.0, 0.0}, '{6.0e12, 0.0, 0.0}, '{6.0e12, 0.0, 0.0}, '{6.0e12, 0.0, 0.0}};
localparam real CTLE_RIM [0:3][0:2] = '{'{0.0, 0.0, 0.0}, '{0.0, 0.0, 0.0}, '{0.0, 0.0, 0.0}, '{0.0, 0.0, 0.0}};
localparam real TH_TAU = 5.0e-12;        // the T/H's pole: 5 ps
localparam real TH_TAP = 0.0;
localparam real TH_G = 1.0;
localparam real TH_BETA = 0.0;
localparam real TH_G_CLK = 1.0;
localparam int DAC_N = 3;
localparam int DAC_CODE [0:DAC_N-1] = '{0, 256, 512};
localparam real DAC_V [0:DAC_N-1] = '{-0.384, 0.0, 0.384};   // 1.5 mV a code
localparam real DAC_TAU = 2.0e-9;        // the DAC's settling: 2 ns
localparam int PI_N = 5;
localparam int PI_CODE [0:PI_N-1] = '{0, 32, 64, 96, 128};
localparam real PI_PHASE [0:PI_N-1] = '{10.0e-12, 41.25e-12, 72.5e-12, 103.75e-12, 135.0e-12};   // 125 ps / 128 a code
localparam real PI_TREF = 50.0e-12;
localparam real PI_SHIFT_E = 0.0;
localparam real PI_SHIFT_O = 0.0;
