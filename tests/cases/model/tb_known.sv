// Known-answer bench of the Baivolt model, on the parameter set in this folder (typed values).
// Each check prints "PASS name" or "FAIL name: ..."; the last line is "DONE n" with the count.
// Expected values, worked out by hand from the parameters (H0 = 1e-4, Hhf = 1e-2,
// tau = H0 / (2 pi 10 Hz Hhf) = 159.15 us):
//   1.5 V, 37 C:   Vref = 0.3 - 1e-5*10 + 2e-7*100 + 1e-3*0.3 = 0.30022 V
//                  IDD = 30 nA * (1 + 3e-3*10) * (1 + 0.1*0.3) = 31.827 nA
//   current x1.1:  27 C: 0.01 * ln 1.1 = 953.10 uV; 70 C: x 343.15/300.15 = 1089.65 uV
//   step 1.2 -> 1.3 V at 27 C: Vref 0.3 -> 0.3001 V, plus (1e-2 - 1e-4) * 0.1 V = 990 uV at
//                  the edge, 364.2 uV one tau later, 6.7 uV after five
//   ramp 0 -> 1.2 V in 100 us: crosses V_START 0.9 V at 75 us; VOUT 0 V until 1.075 ms
//   ss and ff: V0 0.29 and 0.31 V
`timescale 1ns / 1ps

module tb_known;
    real vdd = 0.0;
    real temp = 27.0;
    real vout, idd, vout_moved, idd_moved, vout_ss, idd_ss, vout_ff, idd_ff;
    integer passed = 0;
    integer failed = 0;

    baivolt #(.CORNER("tt")) dut (.VDD(vdd), .VSS(0.0), .TEMP(temp), .VOUT(vout), .IDD(idd));
    baivolt #(.CORNER("tt"), .ICORE_SCALE(1.1)) dut_moved (
        .VDD(vdd), .VSS(0.0), .TEMP(temp), .VOUT(vout_moved), .IDD(idd_moved));
    baivolt #(.CORNER("ss")) dut_ss (.VDD(vdd), .VSS(0.0), .TEMP(temp), .VOUT(vout_ss), .IDD(idd_ss));
    baivolt #(.CORNER("ff")) dut_ff (.VDD(vdd), .VSS(0.0), .TEMP(temp), .VOUT(vout_ff), .IDD(idd_ff));

    task automatic expect_near(input string name, input real got, input real want, input real tol);
        if (got >= want - tol && got <= want + tol) begin
            $display("PASS %s: %.9e", name, got);
            passed = passed + 1;
        end else begin
            $display("FAIL %s: got %.9e, expected %.9e +- %.3e", name, got, want, tol);
            failed = failed + 1;
        end
    endtask

    initial begin
        // start-up on a 100 us ramp to 1.2 V (edges on the model's 1 us ticks, at whole us)
        repeat (100) #1000 vdd = vdd + 0.012;
        #964500;                                        // t = 1.0645 ms: 10.5 us before release
        expect_near("held_before_start", vout, 0.0, 0.0);
        expect_near("idd_while_starting", idd, 30.0e-9 * (1.0 + 0.1 * 0.0), 1e-15);
        #21000;                                         // t = 1.0855 ms: 10.5 us after
        expect_near("released_after_start", vout, 0.3, 2e-4);

        // a supply step, settled before and after: first-order rejection
        #5e6;
        expect_near("settled_1v2", vout, 0.3, 1e-9);
        vdd = 1.3;
        #1;
        expect_near("step_at_edge", vout - 0.3001, 990e-6, 1e-6);
        #159150;
        expect_near("step_one_tau", vout - 0.3001, 364.2e-6, 6e-6);
        #636600;
        expect_near("step_five_tau", vout - 0.3001, 6.67e-6, 0.5e-6);
        #5e6;
        expect_near("step_settled", vout, 0.3001, 1e-9);

        // the equation at a fixed point
        vdd = 1.5;
        temp = 37.0;
        #5e6;
        expect_near("equation_1v5_37c", vout, 0.30022, 1e-9);
        expect_near("idd_1v5_37c", idd, 31.827e-9, 1e-15);
        expect_near("corner_ss", vout_ss, 0.29022, 1e-9);
        expect_near("corner_ff", vout_ff, 0.31022, 1e-9);

        // the core's current 10 % higher: the ln I term
        vdd = 1.2;
        temp = 27.0;
        #5e6;
        expect_near("current_27c", vout_moved - vout, 953.10e-6, 0.01e-6);
        temp = 70.0;
        #1;
        expect_near("current_70c", vout_moved - vout, 1089.65e-6, 0.01e-6);

        // supply below the start level: back to 0 V at the next tick
        vdd = 0.8;
        #1001;
        expect_near("brown_out", vout, 0.0, 0.0);
        expect_near("brown_out_idd", idd, 0.0, 0.0);

        $display("DONE %0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
