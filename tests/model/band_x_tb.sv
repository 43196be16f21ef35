// cartune model unknown band

`timescale 1ns / 1fs

module band_x_tb;

    logic en = 1'b1;
    logic [2:0] band = 3'd3;
    real vct = 0.35;
    wire clk_out;

    integer edges;

    cartune dut (.en(en), .band(band), .vct(vct), .clk_out(clk_out));

    // Count rising edges over a time
    task automatic count_edges(input real span, output integer count);
        count = 0;
        fork
            begin : counter
                forever begin
                    @(posedge clk_out);
                    count = count + 1;
                end
            end
            begin
                #(span);
                disable counter;
            end
        join
    endtask

    initial begin
        #(1.0e9 * dut.T_START + 20.0);
        count_edges(20.0, edges);
        $display("edges_known = %0d", edges);

        // x and z on one band bit each
        band = 3'b0x1;
        #0.0;
        $display("x_at_once = %0d", clk_out === 1'bx);
        #10.0;
        $display("x_later = %0d", clk_out === 1'bx);
        band = 3'bz11;
        #5.0;
        $display("z_later = %0d", clk_out === 1'bx);

        // a known code again
        band = 3'd3;
        #5.0;
        count_edges(20.0, edges);
        $display("edges_after = %0d", edges);
        $finish(0);
    end

endmodule
