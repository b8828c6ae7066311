// Serial test register of the Giabo bias generator.
//
// A 5-bit shift register takes a word MSB first on rising TCK edges with TLD
// low; an edge with TLD high copies it into the control register instead of
// shifting. The control word holds {KICK, PD, SEL[2:0]}. EN and PD are decoded
// combinationally into the analog controls, so the core starts from EN alone
// with TRST_N tied low and no clock at all.

module giabo_ctrl (
    input  logic       TCK,
    input  logic       TDI,
    input  logic       TLD,
    input  logic       TRST_N,
    input  logic       EN,
    output logic       TDO,
    output logic       off,
    output logic       off_b,
    output logic       kick,
    output logic       kick_b,
    output logic [5:0] tsel
);

    logic [4:0] shift;
    logic [4:0] control;

    logic [2:0] select;
    logic       power_down;
    logic       kick_request;

    // Shift and load
    always_ff @(posedge TCK or negedge TRST_N) begin
        if (!TRST_N) begin
            shift   <= '0;
            control <= '0;
        end else if (TLD) begin
            control <= shift;
        end else begin
            shift <= {shift[3:0], TDI};
        end
    end

    // We also gate the outputs with TRST_N itself. With TRST_N tied low from
    // time zero a simulator sees no negedge, so the flops alone would stay X.
    assign TDO = shift[4] && TRST_N;

    assign {kick_request, power_down, select} = control & {5{TRST_N}};

    // Analog controls
    assign off    = !EN || power_down;
    assign off_b  = !off;
    assign kick   = kick_request && !off;
    assign kick_b = !kick;

    // The test pin goes high impedance when powered down, so every select
    // line is gated with off as well as decoded.
    always_comb begin
        for (int k = 0; k < 6; k++) begin
            tsel[k] = (select == 3'(k + 1)) && !off;
        end
    end

endmodule
