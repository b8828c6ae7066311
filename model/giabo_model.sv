`timescale 1ns / 1ps

// Real-number model of the Giabo bias generator around the RTL of giabo_ctrl, with currents in uA.
// Each output is the core's branch current times its mirror ratio, and the core current follows
// supply, temperature and the Rs tap that the trim lines select. After a start the outputs stay
// off for the start delay, sit at their error while the filter bypass is on, and then settle with
// the filter's time constant, which also carries them from one trim code to the next.

module giabo_model #(
    // fit point of the block runs
    parameter real VDD_FIT = 1.8,
    parameter real TEMP_FIT = 27.0,

    // core branch current, and its change per volt and per kelvin as a fraction
    parameter real CORE_UA = 10.0,
    parameter real CORE_PER_V = 0.0,
    parameter real CORE_PER_C = 0.0,

    // IP1 to IP4, IN1 and IN2 against the core branch
    parameter real RATIO_1 = 2.0,
    parameter real RATIO_2 = 2.0,
    parameter real RATIO_3 = 2.0,
    parameter real RATIO_4 = 2.0,
    parameter real RATIO_5 = 2.0,
    parameter real RATIO_6 = 2.0,
    parameter real RATIO_PER_V_1 = 0.0,
    parameter real RATIO_PER_V_2 = 0.0,
    parameter real RATIO_PER_V_3 = 0.0,
    parameter real RATIO_PER_V_4 = 0.0,
    parameter real RATIO_PER_V_5 = 0.0,
    parameter real RATIO_PER_V_6 = 0.0,

    // core current at taps 0, 17, 57 and 79 against the untrimmed tap 37
    parameter real GAIN_TAP_0 = 1.58,
    parameter real GAIN_TAP_17 = 1.28,
    parameter real GAIN_TAP_57 = 0.789,
    parameter real GAIN_TAP_79 = 0.608,

    // test-pin replica against its own output
    parameter real REPLICA_1 = 1.0,
    parameter real REPLICA_2 = 1.0,
    parameter real REPLICA_3 = 1.0,
    parameter real REPLICA_4 = 1.0,
    parameter real REPLICA_5 = 1.0,
    parameter real REPLICA_6 = 1.0,

    // start-up, from the supply crossing SUPPLY_START_V or from EN and KICK
    parameter real SUPPLY_START_V = 1.62,
    parameter real DELAY_SUPPLY_US = 2.0,
    parameter real BYPASS_SUPPLY_US = 5.0,
    parameter real ERROR_SUPPLY = 0.0,
    parameter real DELAY_ENABLE_US = 2.0,
    parameter real BYPASS_ENABLE_US = 5.0,
    parameter real ERROR_ENABLE = 0.0,
    parameter real SUNK_LAG_US = 0.0,
    parameter real FILTER_SOURCED_US = 8.0,
    parameter real FILTER_SUNK_US = 8.0,

    // output noise from 10 kHz to 10 MHz, estimated from .noise runs of the blocks
    parameter real NOISE_1_NA = 6.0,
    parameter real NOISE_2_NA = 6.0,
    parameter real NOISE_3_NA = 6.0,
    parameter real NOISE_4_NA = 6.0,
    parameter real NOISE_5_NA = 7.0,
    parameter real NOISE_6_NA = 7.0
) (
    input  real  vdd,
    input  real  temp,
    input  logic EN,
    input  logic TCK,
    input  logic TDI,
    input  logic TLD,
    input  logic TRST_N,
    input  logic [6:0] TRIM_IN,
    output logic TDO,
    output real  ip1,
    output real  ip2,
    output real  ip3,
    output real  ip4,
    output real  in1,
    output real  in2,
    output real  itest
);

    localparam real STEP_NS = 100.0;

    logic       off;
    logic       off_b;
    logic       kick;
    logic       kick_b;
    logic [5:0] tsel;
    logic [9:0] tr_b;
    logic [7:0] tc_b;

    giabo_ctrl control (
        .TCK(TCK), .TDI(TDI), .TLD(TLD), .TRST_N(TRST_N), .EN(EN), .TRIM_IN(TRIM_IN), .TDO(TDO),
        .off(off), .off_b(off_b), .kick(kick), .kick_b(kick_b), .tsel(tsel), .tr_b(tr_b), .tc_b(tc_b)
    );

    // Start events
    // A start that comes with the supply counts its delay from the supply crossing; one on a
    // present supply (EN rising, PD or KICK released) counts from the control edge.
    logic    supplied = 1'b0;
    logic    running = 1'b0;
    realtime start_time = 0.0;
    real     delay_ns = 0.0;
    real     bypass_ns = 0.0;
    real     bypass_error = 0.0;

    always @(vdd, off, kick) begin
        if (!running && vdd >= SUPPLY_START_V && !off && !kick) begin
            start_time = $realtime;
            if (supplied) begin
                delay_ns = 1e3 * DELAY_ENABLE_US;
                bypass_ns = 1e3 * BYPASS_ENABLE_US;
                bypass_error = ERROR_ENABLE;
            end else begin
                delay_ns = 1e3 * DELAY_SUPPLY_US;
                bypass_ns = 1e3 * BYPASS_SUPPLY_US;
                bypass_error = ERROR_SUPPLY;
            end
        end
        supplied = vdd >= SUPPLY_START_V;
        running = supplied && !off && !kick;
    end

    // Start-up shape
    function automatic real settled(input real filter_us, input real lag_us);
        real age;
        age = $realtime - start_time - 1e3 * lag_us;
        if (!running || age < delay_ns)
            return 0.0;
        if (age < bypass_ns)
            return 1.0 - bypass_error;
        return 1.0 - bypass_error * $exp(-(age - bypass_ns) / (1e3 * filter_us));
    endfunction

    // Rs taps
    localparam int TAPS = 80;
    localparam int UNTRIMMED_TAP = 37;
    localparam int COLUMNS = 8;
    localparam int NO_TAP = -1;
    localparam int UNKNOWN_TAP = -2;

    // Piecewise linear in the logarithm between the fitted taps, since each tap steps Rs by a
    // fixed fraction and the current goes as a power of Rs.
    function automatic real trim_gain(input int index);
        int  low_tap;
        int  high_tap;
        real low_gain;
        real high_gain;
        if (index < 17) begin
            low_tap = 0;   low_gain = GAIN_TAP_0;   high_tap = 17; high_gain = GAIN_TAP_17;
        end else if (index < UNTRIMMED_TAP) begin
            low_tap = 17;  low_gain = GAIN_TAP_17;  high_tap = UNTRIMMED_TAP; high_gain = 1.0;
        end else if (index < 57) begin
            low_tap = UNTRIMMED_TAP; low_gain = 1.0; high_tap = 57; high_gain = GAIN_TAP_57;
        end else begin
            low_tap = 57;  low_gain = GAIN_TAP_57;  high_tap = TAPS - 1; high_gain = GAIN_TAP_79;
        end
        return $exp($ln(low_gain) + ($ln(high_gain) - $ln(low_gain)) * (index - low_tap) / (high_tap - low_tap));
    endfunction

    function automatic real core_ua(input real supply, input real temperature);
        return CORE_UA * (1.0 + CORE_PER_V * (supply - VDD_FIT) + CORE_PER_C * (temperature - TEMP_FIT));
    endfunction

    function automatic real mirror(input real ratio, input real per_volt, input real supply);
        return ratio * (1.0 + per_volt * (supply - VDD_FIT));
    endfunction

    // Trim state
    // A new tap moves the core at once, and each filtered gate then follows it with its own time
    // constant. With the block off there is nothing to settle, so both follow at once.
    int      tap;
    real     gain_target = 1.0;
    real     gain_sourced = 1.0;
    real     gain_sunk = 1.0;
    realtime gain_time = 0.0;

    // Where several taps conduct, the lowest one shorts every segment above it and sets Rs.
    always_comb begin
        tap = NO_TAP;
        for (int k = TAPS - 1; k >= 0; k--)
            if (!tr_b[k / COLUMNS] && !tc_b[k % COLUMNS])
                tap = k;
        // Icarus 13 keeps the first result of $isunknown on a concatenation, so we reduce the lines.
        if ((^{tr_b, tc_b}) === 1'bx)
            tap = UNKNOWN_TAP;
    end

    function automatic real follow(input real gain, input real target, input real elapsed_ns, input real filter_us);
        if (!running || gain != gain || target != target)
            return target;
        return target + (gain - target) * $exp(-elapsed_ns / (1e3 * filter_us));
    endfunction

    // Outputs
    logic tick = 1'b0;

    always #(STEP_NS) tick = !tick;

    always @(tick, vdd, temp, running, start_time, tsel, tap) begin
        real core;
        real sourced;
        real sunk;

        gain_sourced = follow(gain_sourced, gain_target, $realtime - gain_time, FILTER_SOURCED_US);
        gain_sunk = follow(gain_sunk, gain_target, $realtime - gain_time, FILTER_SUNK_US);
        gain_time = $realtime;

        // With no tap conducting Rs is open and the loop carries nothing. An unknown line gives NaN,
        // which the reset test counts as an unknown output.
        if (tap >= 0)
            gain_target = trim_gain(tap);
        else if (tap == NO_TAP)
            gain_target = 0.0;
        else
            gain_target = $bitstoreal(64'h7FF8_0000_0000_0000);
        if (!running) begin
            gain_sourced = gain_target;
            gain_sunk = gain_target;
        end

        core = core_ua(vdd, temp);
        sourced = settled(FILTER_SOURCED_US, 0.0);
        sunk = settled(FILTER_SUNK_US, SUNK_LAG_US);
        sourced = sourced == 0.0 ? 0.0 : sourced * gain_sourced;
        sunk = sunk == 0.0 ? 0.0 : sunk * gain_sunk;

        ip1 = mirror(RATIO_1, RATIO_PER_V_1, vdd) * core * sourced;
        ip2 = mirror(RATIO_2, RATIO_PER_V_2, vdd) * core * sourced;
        ip3 = mirror(RATIO_3, RATIO_PER_V_3, vdd) * core * sourced;
        ip4 = mirror(RATIO_4, RATIO_PER_V_4, vdd) * core * sourced;
        in1 = mirror(RATIO_5, RATIO_PER_V_5, vdd) * core * sunk;
        in2 = mirror(RATIO_6, RATIO_PER_V_6, vdd) * core * sunk;

        // tsel is one-hot or zero, and zero whenever off is set
        itest = tsel[0] * REPLICA_1 * ip1 + tsel[1] * REPLICA_2 * ip2 + tsel[2] * REPLICA_3 * ip3
              + tsel[3] * REPLICA_4 * ip4 + tsel[4] * REPLICA_5 * in1 + tsel[5] * REPLICA_6 * in2;
    end

    // Noise, 1 to 6 for IP1 to IN2
    function automatic real noise_na(input int index);
        case (index)
            1: return NOISE_1_NA;
            2: return NOISE_2_NA;
            3: return NOISE_3_NA;
            4: return NOISE_4_NA;
            5: return NOISE_5_NA;
            6: return NOISE_6_NA;
            default: return 0.0;
        endcase
    endfunction

endmodule
