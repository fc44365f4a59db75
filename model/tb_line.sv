// Baivolt model on the line bench's supply ramp: 1.1 to 1.8 V in 20 ms at +temp=C, after a
// start at 1.1 V; prints the change of VOUT over the ramp (largest minus least, sampled every
// microsecond), as the transistors' line bench measures it.
// The corner's parameter set is chosen at compile time: -DBAIVOLT_CORNER='"ss"'.
`timescale 1ns / 1ps
`ifndef BAIVOLT_CORNER
`define BAIVOLT_CORNER "tt"
`endif

module tb_line;
    real vdd = 0.0;
    real temp = 27.0;
    real vout, idd, low, high;

    baivolt #(.CORNER(`BAIVOLT_CORNER)) dut (
        .VDD(vdd), .VSS(0.0), .TEMP(temp), .VOUT(vout), .IDD(idd));

    initial begin
        if (!$value$plusargs("temp=%f", temp)) $fatal(1, "tb_line: no +temp=C");
        repeat (100) #1000 vdd = vdd + 0.011;       // 0 to 1.1 V in 100 us
        #20e6;                                      // started and settled
        if (vout <= 0.0) $fatal(1, "tb_line: model not started");
        low = vout;
        high = vout;
        repeat (20000) begin                        // 1.1 to 1.8 V in 20 ms, 35 mV/ms
            #1000 vdd = vdd + 0.7 / 20000.0;
            if (vout < low) low = vout;
            if (vout > high) high = vout;
        end
        $display("line %.9e", high - low);
        $finish;
    end
endmodule
