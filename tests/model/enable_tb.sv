// cartune model enable

`timescale 1ns / 1fs

module enable_tb;

    logic en = 1'b0;
    logic [2:0] band = 3'd3;
    real vct = 0.35;
    wire clk_out;

    integer low_faults = 0;
    integer early_changes = 0;
    logic awaiting = 1'b0;
    real rise_time;
    real first_edge;
    real first_fall;

    cartune dut (.en(en), .band(band), .vct(vct), .clk_out(clk_out));

    // Count any output other than 0 while en is low
    always @(clk_out)
        if (en === 1'b0 && clk_out !== 1'b0)
            low_faults = low_faults + 1;

    // Count every change from enable other than the first rise to 1
    always @(clk_out)
        if (awaiting) begin
            if (clk_out === 1'b1)
                awaiting = 1'b0;
            else
                early_changes = early_changes + 1;
        end

    // Raise en and wait for the first rise, with clk_out low at enable
    task automatic enable_and_wait(output real edge_delay);
        en = 1'b1;
        rise_time = $realtime;
        awaiting = 1'b1;
        #0;
        if (clk_out !== 1'b0)
            early_changes = early_changes + 1;
        wait (clk_out === 1'b1);
        edge_delay = $realtime - rise_time;
    endtask

    initial begin
        real delay;

        // hold en low, then raise it
        #1000.0;
        if (clk_out !== 1'b0)
            low_faults = low_faults + 1;
        enable_and_wait(delay);
        first_edge = $realtime;
        @(negedge clk_out);
        first_fall = $realtime;
        @(posedge clk_out);
        $display("first_edge_s = %.12e", 1.0e-9 * delay);
        $display("first_high_s = %.12e", 1.0e-9 * (first_fall - first_edge));
        $display("period_s = %.12e", 1.0e-9 * ($realtime - first_edge));

        // drop en while clk_out is high, then hold it low
        #0.3;
        $display("high_before_stop = %0d", clk_out === 1'b1);
        en = 1'b0;
        #0.001;
        $display("low_after_stop = %0d", clk_out === 1'b0);
        #1000.0;

        // raise en again and time the first edge
        enable_and_wait(delay);
        $display("restart_edge_s = %.12e", 1.0e-9 * delay);
        $display("early_changes = %0d", early_changes);
        $display("low_faults = %0d", low_faults);
        $finish(0);
    end

endmodule
