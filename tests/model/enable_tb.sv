// cartune model enable

`timescale 1ns / 1fs

module enable_tb;

    logic en = 1'b0;
    logic [2:0] band = 3'd3;
    real vct = 0.35;
    wire clk_out;

    integer low_faults = 0;
    real rise_time;
    real first_edge;

    cartune dut (.en(en), .band(band), .vct(vct), .clk_out(clk_out));

    // Count any output other than 0 while en is low
    always @(clk_out)
        if (en === 1'b0 && clk_out !== 1'b0)
            low_faults = low_faults + 1;

    initial begin
        // hold en low, then raise it
        #1000.0;
        if (clk_out !== 1'b0)
            low_faults = low_faults + 1;
        en = 1'b1;
        rise_time = $realtime;
        @(posedge clk_out);
        first_edge = $realtime;
        @(posedge clk_out);
        $display("first_edge_s = %.9e", 1.0e-9 * (first_edge - rise_time));
        $display("period_s = %.9e", 1.0e-9 * ($realtime - first_edge));

        // drop en while clk_out is high, then hold it low
        #0.3;
        $display("high_before_stop = %0d", clk_out === 1'b1);
        en = 1'b0;
        #0.001;
        $display("low_after_stop = %0d", clk_out === 1'b0);
        #1000.0;

        // raise en again and time the first edge
        en = 1'b1;
        rise_time = $realtime;
        @(posedge clk_out);
        $display("restart_edge_s = %.9e", 1.0e-9 * ($realtime - rise_time));
        $display("low_faults = %0d", low_faults);
        $finish(0);
    end

endmodule
