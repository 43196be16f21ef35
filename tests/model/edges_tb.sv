// cartune model rising edges

`timescale 1ns / 1fs

module edges_tb;

    parameter real DUTY = 0.5;

    logic en = 1'b1;
    logic [2:0] band = 3'd3;
    real vct = 0.35;
    wire clk_out;

    integer code;
    integer count = 1000;
    integer file;
    string path = "edges.txt";
    real last_rise = -1.0;
    real high_time = 0.0;
    real first_rise;

    cartune #(.DUTY(DUTY)) dut (.en(en), .band(band), .vct(vct), .clk_out(clk_out));

    // Sum the high time of whole cycles
    always @(negedge clk_out)
        if (last_rise >= 0.0)
            high_time = high_time + $realtime - last_rise;

    // Write the time of each rising edge in seconds
    initial begin
        if ($value$plusargs("band=%d", code))
            band = code;
        void'($value$plusargs("vct=%f", vct));
        void'($value$plusargs("edges=%d", count));
        void'($value$plusargs("out=%s", path));
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "edges_tb: cannot write %s", path);
        $fdisplay(file, "time");
        @(posedge clk_out);
        first_rise = $realtime;
        repeat (count) begin
            last_rise = $realtime;
            $fdisplay(file, "%.15e", 1.0e-9 * last_rise);
            @(posedge clk_out);
        end
        $fclose(file);
        $display("edges_tb: %0d rising edges in %s", count, path);
        $display("high_share = %.6f", high_time / ($realtime - first_rise));
        $finish(0);
    end

endmodule
