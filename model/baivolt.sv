// Baivolt: real-number model of the reference at one process corner (parameters in params/).
//
// Vref(T, VDD) = V0 + A1 dT + A2 dT^2 + S (VDD - 1.2 V) + C0 (T/T0) ln(I_core / I_core,char)
//   dT = T - 27 C; T/T0 in kelvin. The ln I term is the core's dependence on its current
//   (the generator's and the core's together were characterised with their own currents).
// IDD = I0 (1 + B1 dT + B2 dT^2) (1 + G (VDD - 1.2 V))
// Supply rejection, first order: VOUT follows the supply's change by
//   H(s) = H0 (1 + s/wp) / (1 + s/wh),  H0 = 10^(-PSRR_DC_DB/20), wh = wp Hhf / H0,
//   Hhf = 10^(-PSRR_HF_DB/20): the rejection falls from its DC value at wp and stops at its
//   floor. The DC part is the S term; the rest, (Hhf - H0) s / (s + wh), acts on VDD's change.
// Start-up: VOUT is 0 V until VDD has stayed at or above V_START for T_START; VDD falling
// below V_START takes it back to 0 V. IDD flows while VDD is at or above V_START.
// Each parameter set is one process corner (tt, ss or ff, with the passives of the sign-off's
// corner of that name) characterised over VDD 1.1 to 1.8 V and 0 to 70 C; between V_START and
// 1.1 V the model extrapolates.
`timescale 1ns / 1ps

module baivolt #(
    parameter string CORNER = "tt",        // parameter set: tt, ss or ff
    parameter real ICORE_SCALE = 1.0,      // the core's current over its characterised value
    parameter real DT_NS = 1000.0          // time step of the rejection filter and start-up timer
) (
    input  real VDD,     // supply pin, V
    input  real VSS,     // ground pin, V
    input  real TEMP,    // die temperature, C
    output real VOUT,    // reference output, V (against VSS)
    output real IDD      // supply current, A
);
    `include "tt.svh"
    `include "ss.svh"
    `include "ff.svh"

    localparam real T0_C = 27.0;
    localparam real VDD0 = 1.2;
    localparam real KELVIN = 273.15;

    localparam bit IS_SS = CORNER == "ss";
    localparam bit IS_FF = CORNER == "ff";
    // the corner's value of each parameter
`define BAIVOLT_PICK(NAME) (IS_SS ? SS_``NAME : IS_FF ? FF_``NAME : TT_``NAME)
    localparam real V0 = `BAIVOLT_PICK(V0);
    localparam real A1 = `BAIVOLT_PICK(A1);
    localparam real A2 = `BAIVOLT_PICK(A2);
    localparam real S = `BAIVOLT_PICK(S);
    localparam real C0 = `BAIVOLT_PICK(C0);
    localparam real I0 = `BAIVOLT_PICK(I0);
    localparam real B1 = `BAIVOLT_PICK(B1);
    localparam real B2 = `BAIVOLT_PICK(B2);
    localparam real G = `BAIVOLT_PICK(G);
    localparam real PSRR_DC_DB = `BAIVOLT_PICK(PSRR_DC_DB);
    localparam real PSRR_POLE_HZ = `BAIVOLT_PICK(PSRR_POLE_HZ);
    localparam real PSRR_HF_DB = `BAIVOLT_PICK(PSRR_HF_DB);
    localparam real V_START = `BAIVOLT_PICK(V_START);
    localparam real T_START_NS = 1e9 * `BAIVOLT_PICK(T_START);
`undef BAIVOLT_PICK

    // rejection: DC gain, ceiling, and the filter's time constant 1/wh
    localparam real H0 = 10.0 ** (-PSRR_DC_DB / 20.0);
    localparam real HHF = 10.0 ** (-PSRR_HF_DB / 20.0);
    localparam real PI = 3.14159265358979;
    localparam real TAU_NS = 1e9 * H0 / (2.0 * PI * PSRR_POLE_HZ * HHF);
    localparam real ALPHA = 1.0 - $exp(-DT_NS / TAU_NS);   // one step of the filter

    initial begin
        if (CORNER != "tt" && CORNER != "ss" && CORNER != "ff")
            $fatal(1, "baivolt: no parameter set for corner '%s' (tt, ss, ff)", CORNER);
        if (ICORE_SCALE <= 0.0)
            $fatal(1, "baivolt: ICORE_SCALE must be positive");
    end

    // static reference and supply current
    function automatic real vref_static(input real temp, input real supply);
        real dt;
        dt = temp - T0_C;
        return V0 + A1 * dt + A2 * dt * dt + S * (supply - VDD0)
               + C0 * (temp + KELVIN) / (T0_C + KELVIN) * $ln(ICORE_SCALE);
    endfunction

    function automatic real idd_running(input real temp, input real supply);
        real dt;
        dt = temp - T0_C;
        return I0 * (1.0 + B1 * dt + B2 * dt * dt) * (1.0 + G * (supply - VDD0));
    endfunction

    // state, advanced every DT_NS: the supply low-passed at wh, and the start-up timer
    real vdd_lp;        // VDD through 1/(1 + s/wh); VDD - vdd_lp is its high-passed change
    real above_ns;      // time VDD has stayed at or above V_START
    bit started;        // VOUT released

    initial begin
        vdd_lp = 0.0;
        above_ns = 0.0;
        started = 1'b0;
    end

    always #(DT_NS) begin
        vdd_lp <= vdd_lp + (VDD - VSS - vdd_lp) * ALPHA;
        if (VDD - VSS < V_START) begin
            above_ns <= 0.0;
            started <= 1'b0;
        end else begin
            above_ns <= above_ns + DT_NS;
            if (above_ns + DT_NS >= T_START_NS) started <= 1'b1;
        end
    end

    assign VOUT = started
        ? VSS + vref_static(TEMP, VDD - VSS) + (HHF - H0) * (VDD - VSS - vdd_lp)
        : VSS;
    assign IDD = (VDD - VSS >= V_START) ? idd_running(TEMP, VDD - VSS) : 0.0;
endmodule
