// cartune model frequency at one point

`timescale 1ns / 1fs

module model_point;

    localparam integer SKIP = 20;
    localparam integer EDGES = 1000;

    logic en = 1'b1;
    logic [2:0] band = 3'd3;
    real vct = 0.35;
    wire clk_out;

    integer code;
    real first;

    cartune dut (.en(en), .band(band), .vct(vct), .clk_out(clk_out));

    // Take the point from the plusargs
    initial begin
        if ($value$plusargs("band=%d", code)) begin
            if (code < 0 || code > 7)
                $fatal(1, "model_point: band %0d is not a code from 0 to 7", code);
            band = code;
        end
        void'($value$plusargs("vct=%f", vct));
    end

    // Average the period over EDGES rising edges past start-up
    initial begin
        repeat (SKIP) @(posedge clk_out);
        first = $realtime;
        repeat (EDGES) @(posedge clk_out);
        $display("freq_mhz = %.6f", 1.0e3 * EDGES / ($realtime - first));
        $finish(0);
    end

    // Stop a model that never starts
    initial begin
        #(1.0e9 * dut.T_START + 20000.0);
        $fatal(1, "model_point: fewer than %0d rising edges", SKIP + EDGES);
    end

endmodule
