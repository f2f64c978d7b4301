// Emetra calibration on measured ring periods

`timescale 1ps / 1fs

module cal_ring_tb;

    real periods_ps [15];
    real period_ps;
    real clock_half_ps = 10000.0;
    string periods_file;
    integer file, status, index;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic ring_div = 1'b0;
    logic ring_out = 1'b0;
    logic [6:0] q = 7'b0001111;

    logic ring_en, hold, int_reset, overrange, ready;
    logic [13:0] en;
    logic [2:0] trim, code;
    logic [15:0] full_scale;

    emetra_cal dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .recal      (1'b0),
        .ring_div   (ring_div),
        .q          (q),
        .ring_en    (ring_en),
        .hold       (hold),
        .int_reset  (int_reset),
        .en         (en),
        .trim       (trim),
        .code       (code),
        .full_scale (full_scale),
        .overrange  (overrange),
        .ready      (ready)
    );

    // Read the ring periods, one line each, cells 0 to 13 then all bypassed
    initial begin
        if (!$value$plusargs("periods=%s", periods_file))
            $fatal(1, "no +periods file given");
        file = $fopen(periods_file, "r");
        if (file == 0)
            $fatal(1, "can't open %s", periods_file);
        for (index = 0; index < 15; index++) begin
            status = $fscanf(file, "%f\n", periods_ps[index]);
            if (status != 1 || periods_ps[index] <= 0.0)
                $fatal(1, "bad ring period on line %0d", index + 1);
        end
        $fclose(file);
    end

    // Run clk_a at 50 MHz
    always #(clock_half_ps) clk = !clk;

    // Run the ring while ring_en is high, one pulse circulating
    always begin
        wait (ring_en === 1'b1);
        if (en == 14'd0)
            period_ps = periods_ps[14];
        else
            period_ps = periods_ps[$clog2(en)];
        #(period_ps);
        while (ring_en === 1'b1) begin
            ring_out = 1'b1;
            #(period_ps / 2.0);
            ring_out = 1'b0;
            #(period_ps / 2.0);
        end
    end

    // Divide by four, no reset, as the TSPC stages do
    logic half = 1'b0;
    always @(posedge ring_out) half <= !half;
    always @(posedge half) ring_div <= !ring_div;

    // Release reset and wait for ready
    initial begin
        #(35000);
        rst_n = 1'b1;
        $display("cal_ring_tb: reset released, calibrating");
        fork
            begin
                wait (ready === 1'b1);
            end
            begin
                #(400_000_000);
                $fatal(1, "ready never rose");
            end
        join_any
        disable fork;
        $display("cal_time_us %0.3f", ($realtime - 35000.0) / 1.0e6);
        for (index = 0; index < 15; index++)
            $display("count %0d %0d", index, dut.counts[index]);
        for (index = 0; index < 14; index++)
            $display("slot %0d %0d", index, dut.slots[3*index +: 3]);
        $display("full_scale %0d", full_scale);
        $display("trim %0d", trim);
        $finish;
    end

endmodule
