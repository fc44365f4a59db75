// Known-answer parameter set for the model's tests (tests/test_model.py), typed here: round
// values whose results are worked out by hand in tests/cases/model/tb_known.sv. Not a corner:
// only V0 differs between the three files (0.29, 0.30, 0.31 V), to show which set is read.
localparam real SS_V0 = 0.29;
localparam real SS_A1 = -1.0e-5;
localparam real SS_A2 = 2.0e-7;
localparam real SS_S = 1.0e-3;
localparam real SS_C0 = 0.01;
localparam real SS_I0 = 30.0e-9;
localparam real SS_B1 = 3.0e-3;
localparam real SS_B2 = 0.0;
localparam real SS_G = 0.1;
localparam real SS_PSRR_DC_DB = 80.0;
localparam real SS_PSRR_POLE_HZ = 10.0;
localparam real SS_PSRR_HF_DB = 40.0;
localparam real SS_V_START = 0.9;
localparam real SS_T_START = 1.0e-3;
