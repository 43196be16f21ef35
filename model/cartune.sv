// cartune ring VCO model

`timescale 1s / 1fs

module cartune #(
    parameter real DUTY = 0.5,
    parameter integer SEED = 1
) (
    input  wire       en,
    input  wire [2:0] band,
    input  real       vct,
    output wire       clk_out
);

    // Fitted figures of the signoff run
    `include "cartune_params.svh"

    localparam real PI = 3.14159265358979;
    localparam real VCT_MIN = 0.0;
    localparam real VCT_MAX = 0.8;

    // Period jitter of a 1/f^2 spectrum, L = SIGMA^2 * F0^3 / L_OFFSET^2
    localparam real SIGMA = $sqrt(10.0 ** (L_DBC / 10.0) * L_OFFSET ** 2 / F0 ** 3);

    // Each half period takes half the period variance, so that a rising-edge
    // period carries SIGMA^2. A full SIGMA^2 per half would add 3 dB.
    localparam real SIGMA_HALF = SIGMA / $sqrt(2.0);

    integer seed = SEED;
    logic state = 1'b0;
    logic clamped = 1'b0;
    logic have_spare = 1'b0;
    real spare;
    real edge_time;

    // Varactor capacitance, flat above the knee
    function automatic real c_var(input real control);
        real below;
        below = control < KNEE ? KNEE - control : 0.0;
        return C_VAR1 * below + C_VAR2 * below ** 2 + C_VAR3 * below ** 3;
    endfunction

    function automatic real frequency(input logic [2:0] code, input real control);
        real limited;
        limited = control < VCT_MIN ? VCT_MIN : (control > VCT_MAX ? VCT_MAX : control);
        return K / (C0 + C_UNIT * code + c_var(limited));
    endfunction

    // Uniform number in (0, 1)
    function real uniform();
        return ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    endfunction

    // Unit Gaussian number by Box-Muller, two per draw
    function real gaussian();
        real radius;
        real angle;
        if (have_spare) begin
            have_spare = 1'b0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        spare = radius * $sin(angle);
        have_spare = 1'b1;
        return radius * $cos(angle);
    endfunction

    // Check the duty and take the seed
    initial begin
        if (DUTY <= 0.0 || DUTY >= 1.0)
            $fatal(1, "cartune: DUTY %g is outside 0 to 1", DUTY);
        void'($value$plusargs("seed=%d", seed));
    end

    // Warn once each time vct leaves its range
    always @(vct) begin
        if (vct < VCT_MIN || vct > VCT_MAX) begin
            if (!clamped)
                $warning("cartune: vct %0.3f V clamped to %0.1f V", vct, vct < VCT_MIN ? VCT_MIN : VCT_MAX);
            clamped = 1'b1;
        end else begin
            clamped = 1'b0;
        end
    end

    // Oscillate from T_START after en rises, and stop at once when it falls
    //
    // Each edge is scheduled at its absolute time, so that the femtosecond
    // rounding of the delays does not add up over a long run.
    always begin
        wait (en === 1'b1);
        fork
            begin
                edge_time = $realtime + T_START;
                #(edge_time - $realtime);
                forever begin
                    state = 1'b1;
                    edge_time = edge_time + DUTY / frequency(band, vct) + SIGMA_HALF * gaussian();
                    #(edge_time - $realtime);
                    state = 1'b0;
                    edge_time = edge_time + (1.0 - DUTY) / frequency(band, vct) + SIGMA_HALF * gaussian();
                    #(edge_time - $realtime);
                end
            end
            wait (en !== 1'b1);
        join_any
        disable fork;
        state = 1'b0;
    end

    // Drive x for an unknown band bit or en
    assign clk_out = (^band === 1'bx || en === 1'bx || en === 1'bz) ? 1'bx : state;

endmodule
