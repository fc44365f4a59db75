// Known-answer parameter set for the model's tests (tests/test_model.py), typed here: round
// values whose results are worked out by hand in tests/cases/model/tb_known.sv. Not a corner:
// only V0 differs between the three files (0.29, 0.30, 0.31 V), to show which set is read.
localparam real TT_V0 = 0.3;
localparam real TT_A1 = -1.0e-5;
localparam real TT_A2 = 2.0e-7;
localparam real TT_S = 1.0e-3;
localparam real TT_C0 = 0.01;
localparam real TT_I0 = 30.0e-9;
localparam real TT_B1 = 3.0e-3;
localparam real TT_B2 = 0.0;
localparam real TT_G = 0.1;
localparam real TT_PSRR_DC_DB = 80.0;
localparam real TT_PSRR_POLE_HZ = 10.0;
localparam real TT_PSRR_HF_DB = 40.0;
localparam real TT_V_START = 0.9;
localparam real TT_T_START = 1.0e-3;
