// Baivolt model on a list of (VDD, temperature) points: prints the model's VOUT and IDD at each.
// The points come from the file named by +grid=FILE, one "vdd temp" pair a line. The supply
// ramps to the first point in 100 us and the model starts (START_NS); each point is then held for HOLD_NS
// (many times the rejection filter's time constant) before it is printed. A second model with
// the core's current moved by CURRENT_STEP runs beside it.
// The corner's parameter set is chosen at compile time: -DBAIVOLT_CORNER='"ss"'.
`timescale 1ns / 1ps
`ifndef BAIVOLT_CORNER
`define BAIVOLT_CORNER "tt"
`endif

module tb_grid #(
    parameter real CURRENT_STEP = 0.1,
    parameter real HOLD_NS = 2e6,
    parameter real START_NS = 20e6
);
    real vdd = 0.0;
    real temp = 27.0;
    real vout, idd, vout_moved, idd_moved;

    baivolt #(.CORNER(`BAIVOLT_CORNER)) dut (
        .VDD(vdd), .VSS(0.0), .TEMP(temp), .VOUT(vout), .IDD(idd));
    baivolt #(.CORNER(`BAIVOLT_CORNER), .ICORE_SCALE(1.0 + CURRENT_STEP)) dut_moved (
        .VDD(vdd), .VSS(0.0), .TEMP(temp), .VOUT(vout_moved), .IDD(idd_moved));

    integer fd, count, points;
    real next_vdd, next_temp;
    string path;

    initial begin
        if (!$value$plusargs("grid=%s", path)) $fatal(1, "tb_grid: no +grid=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "tb_grid: cannot open %s", path);
        points = 0;
        count = $fscanf(fd, "%f %f\n", next_vdd, next_temp);
        if (count != 2) $fatal(1, "tb_grid: %s: no first point", path);
        temp = next_temp;
        // supply ramp, 0 V to the first point in 100 us, then the start-up
        repeat (100) begin
            #1000 vdd = vdd + next_vdd / 100.0;
        end
        #(START_NS);
        while (count == 2) begin
            vdd = next_vdd;
            temp = next_temp;
            #(HOLD_NS);
            if (vout <= 0.0) $fatal(1, "tb_grid: model not started at %f V %f C", vdd, temp);
            $display("grid %.6f %.6f %.9e %.9e %.9e", vdd, temp, vout, vout_moved, idd);
            points = points + 1;
            count = $fscanf(fd, "%f %f\n", next_vdd, next_temp);
        end
        if (!$feof(fd)) $fatal(1, "tb_grid: %s: unread line after %0d points", path, points);
        $fclose(fd);
        $display("points %0d", points);
        $finish;
    end
endmodule
