`timescale 1ns / 1ps

// Real-number model of the Giabo bias generator, with currents in uA.
// Each output is the core's branch current times its mirror ratio. The core current
// and each ratio move linearly with supply about the fit point, and the core current
// also with temperature. After a start from the supply crossing 1.62 V, from EN or
// from the release of KICK, the outputs stay off for the start delay (the sunk ones
// a little longer), sit at their error while the filter bypass is on, and then settle
// with the filter's time constant. The serial register is the RTL of giabo_ctrl, so a testbench drives the
// test port exactly as a tester does. The defaults are design targets; the model
// bench sets every parameter from block runs at its corner.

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

    giabo_ctrl control (
        .TCK(TCK), .TDI(TDI), .TLD(TLD), .TRST_N(TRST_N), .EN(EN), .TDO(TDO),
        .off(off), .off_b(off_b), .kick(kick), .kick_b(kick_b), .tsel(tsel)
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

    function automatic real core_ua(input real supply, input real temperature);
        return CORE_UA * (1.0 + CORE_PER_V * (supply - VDD_FIT) + CORE_PER_C * (temperature - TEMP_FIT));
    endfunction

    function automatic real mirror(input real ratio, input real per_volt, input real supply);
        return ratio * (1.0 + per_volt * (supply - VDD_FIT));
    endfunction

    // Outputs
    logic tick = 1'b0;

    always #(STEP_NS) tick = !tick;

    always @(tick, vdd, temp, running, start_time, tsel) begin
        real core;
        real sourced;
        real sunk;
        core = core_ua(vdd, temp);
        sourced = settled(FILTER_SOURCED_US, 0.0);
        sunk = settled(FILTER_SUNK_US, SUNK_LAG_US);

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
