// Serial test register of the Giabo bias generator.
//
// A 13-bit shift register takes a word MSB first on rising TCK edges with TLD
// low; an edge with TLD high copies it into the control register instead of
// shifting. The control word holds {TEN, TRIM[6:0], KICK, PD, SEL[2:0]}. EN, PD
// and the trim code are decoded combinationally into the analog controls, so
// the core starts from EN and TRIM_IN alone with TRST_N tied low and no clock.

module giabo_ctrl (
    input  logic       TCK,
    input  logic       TDI,
    input  logic       TLD,
    input  logic       TRST_N,
    input  logic       EN,
    input  logic [6:0] TRIM_IN,
    output logic       TDO,
    output logic       off,
    output logic       off_b,
    output logic       kick,
    output logic       kick_b,
    output logic [5:0] tsel,
    output logic [9:0] tr_b,
    output logic [7:0] tc_b
);

    localparam int WIDTH = 13;

    // Rs taps: tap 0 is the lowest Rs, the untrimmed code selects tap 37,
    // and each code up takes one tap down, so the current rises with the code.
    localparam int TAPS = 80;
    localparam int UNTRIMMED_TAP = 37;
    localparam int COLUMNS = 8;

    logic [WIDTH-1:0] shift;
    logic [WIDTH-1:0] control;

    logic [2:0] select;
    logic       power_down;
    logic       kick_request;
    logic [6:0] trim_field;
    logic       trim_enable;

    logic signed [6:0] code;
    logic signed [8:0] tap_wide;
    logic        [6:0] tap;
    logic        [3:0] row;
    logic        [2:0] column;

    // Shift and load
    always_ff @(posedge TCK or negedge TRST_N) begin
        if (!TRST_N) begin
            shift   <= '0;
            control <= '0;
        end else if (TLD) begin
            control <= shift;
        end else begin
            shift <= {shift[WIDTH-2:0], TDI};
        end
    end

    // We also gate the outputs with TRST_N itself. With TRST_N tied low from
    // time zero a simulator sees no negedge, so the flops alone would stay X.
    assign TDO = shift[WIDTH-1] && TRST_N;

    assign {trim_enable, trim_field, kick_request, power_down, select} = control & {WIDTH{TRST_N}};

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

    // Trim code, from the register while TEN is set, else from TRIM_IN
    assign code = trim_enable ? trim_field : TRIM_IN;
    assign tap_wide = 9'(UNTRIMMED_TAP) - 9'(code);

    // Codes beyond the range hold the end taps
    always_comb begin
        if (tap_wide < 0)
            tap = '0;
        else if (tap_wide > TAPS - 1)
            tap = 7'(TAPS - 1);
        else
            tap = 7'(tap_wide);
    end

    // The tap's row and column lines go low and turn on its two series switches.
    assign {row, column} = tap;

    always_comb begin
        for (int k = 0; k < TAPS / COLUMNS; k++) begin
            tr_b[k] = (row != 4'(k));
        end
        for (int k = 0; k < COLUMNS; k++) begin
            tc_b[k] = (column != 3'(k));
        end
    end

endmodule
