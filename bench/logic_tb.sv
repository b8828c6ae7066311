`timescale 1ns / 1ps

// Self-checking testbench of giabo_ctrl around the real-number model

module logic_tb;

    localparam real VDD = 1.8;
    localparam real RAMP_NS = 10000.0;
    localparam int  RAMP_STEPS = 1000;
    localparam real TCK_NS = 1000.0;
    localparam real TARGET_UA = 20.0;
    localparam real TIGHT = 1e-4;
    localparam real SETTLED = 0.01;
    localparam real OFF_UA = 1e-6;
    localparam real SETTLE_US = 50.0;
    localparam real TRIM_SETTLE_US = 100.0;
    localparam real WATCHDOG_NS = 1e7;

    localparam int WIDTH = 13;
    localparam int TAPS = 80;
    localparam int ROWS = 10;
    localparam int COLUMNS = 8;
    localparam int UNTRIMMED_TAP = 37;

    // Pins
    real        vdd = 0.0;
    real        temp = 27.0;
    logic       EN = 1'b1;
    logic       TCK = 1'b0;
    logic       TDI = 1'b0;
    logic       TLD = 1'b0;
    logic       TRST_N = 1'bx;
    logic [6:0] TRIM_IN = '0;
    logic       TDO;
    real        ip1, ip2, ip3, ip4, in1, in2, itest;

    giabo_model model (
        .vdd(vdd), .temp(temp), .EN(EN), .TCK(TCK), .TDI(TDI), .TLD(TLD), .TRST_N(TRST_N),
        .TRIM_IN(TRIM_IN), .TDO(TDO),
        .ip1(ip1), .ip2(ip2), .ip3(ip3), .ip4(ip4), .in1(in1), .in2(in2), .itest(itest)
    );

    // Protocol reference
    // We keep every bit taken since the last clear. The shift register is then the last thirteen
    // of them, newest in bit 0, and a load edge copies that word.
    bit               taken[$];
    logic [WIDTH-1:0] reference = '0;

    function automatic logic [WIDTH-1:0] reference_shift();
        logic [WIDTH-1:0] word = '0;
        for (int age = 0; age < WIDTH && age < taken.size(); age++)
            word[age] = taken[taken.size() - 1 - age];
        return word;
    endfunction

    always @(posedge TCK or negedge TRST_N) begin
        if (!TRST_N) begin
            taken.delete();
            reference = '0;
        end else if (TLD) begin
            reference = reference_shift();
        end else begin
            taken.push_back(TDI);
        end
    end

    // Word fields
    function automatic logic [WIDTH-1:0] word(input bit enable, input int code, input logic [4:0] low_bits);
        logic [6:0] field = code;
        return {enable, field, low_bits};
    endfunction

    function automatic int signed_code(input logic [6:0] field);
        int value = field;
        return value >= 64 ? value - 128 : value;
    endfunction

    // Tap that the reference selects: the register's field while TEN is set, else TRIM_IN
    function automatic int expected_tap();
        int tap = UNTRIMMED_TAP - signed_code(reference[12] ? reference[11:5] : TRIM_IN);
        if (tap < 0)
            return 0;
        if (tap > TAPS - 1)
            return TAPS - 1;
        return tap;
    endfunction

    // Expected pins from the reference
    function automatic logic [28:0] expected_controls();
        logic [WIDTH-1:0] shift = reference_shift();
        logic             off = !EN || reference[3];
        logic             kick = reference[4] && !off;
        logic [5:0]       select = '0;
        logic [9:0]       rows = '1;
        logic [7:0]       columns = '1;
        int               tap = expected_tap();
        for (int output_index = 1; output_index <= 6; output_index++)
            select[output_index - 1] = !off && reference[2:0] == output_index;
        rows[tap / COLUMNS] = 1'b0;
        columns[tap % COLUMNS] = 1'b0;
        return {shift[WIDTH-1], off, !off, kick, !kick, select, rows, columns};
    endfunction

    function automatic logic [28:0] seen_controls();
        return {TDO, model.off, model.off_b, model.kick, model.kick_b, model.tsel, model.tr_b, model.tc_b};
    endfunction

    real baseline[1:6];

    // Output 0 is ITEST, 1 to 6 are IP1 to IN2
    function automatic real expected_ua(input int index);
        real gain = model.trim_gain(expected_tap());
        if (!EN || reference[3] || reference[4])
            return 0.0;
        if (index > 0)
            return baseline[index] * gain;
        if (reference[2:0] >= 1 && reference[2:0] <= 6)
            return baseline[reference[2:0]] * gain;
        return 0.0;
    endfunction

    function automatic real seen_ua(input int index);
        case (index)
            0: return itest;
            1: return ip1;
            2: return ip2;
            3: return ip3;
            4: return ip4;
            5: return in1;
            6: return in2;
            default: return 0.0;
        endcase
    endfunction

    function automatic string pin_name(input int index);
        case (index)
            0: return "ITEST";
            1: return "IP1";
            2: return "IP2";
            3: return "IP3";
            4: return "IP4";
            5: return "IN1";
            6: return "IN2";
            default: return "none";
        endcase
    endfunction

    function automatic bit near(input real seen, input real expected, input real tolerance);
        real error = seen - expected;
        real limit = tolerance * (expected < 0.0 ? -expected : expected) + OFF_UA;
        return error <= limit && error >= -limit;
    endfunction

    // Checks
    string netlist = "rtl";
    int    checks = 0;
    int    failures = 0;

    task automatic check(input string name, input bit pass, input string seen);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s_%s: %s", netlist, name, seen);
        end
    endtask

    task automatic check_controls(input string name);
        logic [28:0] expected = expected_controls();
        logic [28:0] seen = seen_controls();
        check(name, seen === expected,
              $sformatf("TDO, off, off_b, kick, kick_b, tsel, tr_b and tc_b expected %b, saw %b", expected, seen));
    endtask

    // Exactly one row line and one column line low, read from the pins alone
    task automatic check_one_tap(input string name);
        int rows_low = 0;
        int columns_low = 0;
        for (int row = 0; row < ROWS; row++)
            rows_low += model.tr_b[row] === 1'b0;
        for (int column = 0; column < COLUMNS; column++)
            columns_low += model.tc_b[column] === 1'b0;
        check(name, rows_low == 1 && columns_low == 1 && (^{model.tr_b, model.tc_b}) !== 1'bx,
              $sformatf("tr_b %b and tc_b %b have %0d and %0d lines low", model.tr_b, model.tc_b,
                        rows_low, columns_low));
    endtask

    task automatic check_outputs(input string name, input real tolerance);
        string problem = "";
        for (int index = 0; index <= 6; index++)
            if (problem == "" && !near(seen_ua(index), expected_ua(index), tolerance))
                problem = $sformatf("%s expected %.4f uA within %.2f %%, saw %.4f uA",
                                    pin_name(index), expected_ua(index), 100.0 * tolerance, seen_ua(index));
        check(name, problem == "", problem);
    endtask

    task automatic check_dark(input string name);
        string problem = "";
        for (int index = 0; index <= 6; index++)
            if (problem == "" && !near(seen_ua(index), 0.0, 0.0))
                problem = $sformatf("%s expected 0 uA, saw %.4f uA", pin_name(index), seen_ua(index));
        check(name, problem == "", problem);
    endtask

    // ITEST against the output the reference selects, read at the same time
    task automatic check_itest(input string name);
        int  select = reference[2:0];
        real expected = select >= 1 && select <= 6 ? seen_ua(select) : 0.0;
        check(name, near(itest, expected, TIGHT),
              $sformatf("ITEST expected %.4f uA (%s), saw %.4f uA", expected, pin_name(select), itest));
    endtask

    // Outputs against those read at an end tap, for codes beyond the range
    real top_ua[1:6];
    real bottom_ua[1:6];

    task automatic check_same_outputs(input string name, input bit top);
        string problem = "";
        real   end_ua;
        for (int index = 1; index <= 6; index++) begin
            end_ua = top ? top_ua[index] : bottom_ua[index];
            if (problem == "" && !near(seen_ua(index), end_ua, TIGHT))
                problem = $sformatf("%s expected %.4f uA as at the end tap, saw %.4f uA",
                                    pin_name(index), end_ua, seen_ua(index));
        end
        check(name, problem == "", problem);
    endtask

    // Quiet while shifting
    // The control lines are watched on every word. The outputs are watched too, except while a new
    // trim code is still settling through the filters.
    bit          watching = 1'b0;
    bit          watch_outputs = 1'b1;
    string       disturbance;
    real         held[0:6];
    logic [25:0] held_controls;

    always @(ip1, ip2, ip3, ip4, in1, in2, itest, model.off, model.kick, model.tsel, model.tr_b, model.tc_b) begin
        if (watching && disturbance == "") begin
            if ({model.off, model.kick, model.tsel, model.tr_b, model.tc_b} !== held_controls)
                disturbance = $sformatf("off, kick, tsel, tr_b and tc_b moved to %b %b %b %b %b at %.0f ns",
                                        model.off, model.kick, model.tsel, model.tr_b, model.tc_b, $realtime);
            for (int index = 0; index <= 6; index++)
                if (watch_outputs && disturbance == "" && !near(seen_ua(index), held[index], TIGHT))
                    disturbance = $sformatf("%s moved from %.4f to %.4f uA at %.0f ns",
                                            pin_name(index), held[index], seen_ua(index), $realtime);
        end
    end

    // Serial port
    realtime edge_time = 0.0;
    int      tdo_misses = 0;
    logic    tdo_samples[$];

    // One TCK period from a falling edge. TDI and TLD change a quarter period after the falling
    // edge, where the tester also samples TDO, so they are steady for a quarter period before
    // the rising edge and three quarters after it.
    task automatic clock(input logic data, input logic load);
        logic [WIDTH-1:0] shift = reference_shift();
        #(TCK_NS / 4);
        tdo_samples.push_back(TDO);
        if (TDO !== shift[WIDTH-1])
            tdo_misses++;
        TDI = data;
        TLD = load;
        #(TCK_NS / 4);
        if (load) begin
            watching = 1'b0;
            edge_time = $realtime;
        end
        TCK = 1'b1;
        #(TCK_NS / 2);
        TCK = 1'b0;
    endtask

    // Shift bits[count-1:0], highest first, then raise TLD for one more edge if asked
    task automatic send(input string name, input logic [15:0] bits, input int count, input bit load);
        for (int index = 0; index <= 6; index++)
            held[index] = seen_ua(index);
        held_controls = {model.off, model.kick, model.tsel, model.tr_b, model.tc_b};
        disturbance = "";
        tdo_samples.delete();
        watching = 1'b1;

        for (int position = count - 1; position >= 0; position--)
            clock(bits[position], 1'b0);
        if (load)
            clock(1'b0, 1'b1);
        watching = 1'b0;

        #(TCK_NS / 4);
        TDI = 1'b0;
        TLD = 1'b0;
        check({name, "_quiet"}, disturbance == "", disturbance);
    endtask

    task automatic send_word(input string name, input logic [WIDTH-1:0] bits);
        send(name, 16'(bits), WIDTH, 1'b1);
    endtask

    task automatic wait_after_edge(input real microseconds);
        #(edge_time + 1e3 * microseconds - $realtime);
    endtask

    task automatic set_trim_in(input int code);
        TRIM_IN = code;
        edge_time = $realtime;
    endtask

    // Sequence
    realtime          crossing = 0.0;
    int               selection;
    string            word_name;
    logic [WIDTH-1:0] sent;
    string            problem;

    initial begin
        void'($value$plusargs("netlist=%s", netlist));

        // Power-up, TRST_N driven low, TRIM_IN unfused and the port idle
        // TRST_N starts undriven. A low held from time zero gives the RTL flops no negedge, so
        // they would stay unknown after the release, while the gates and the silicon clear.
        #(TCK_NS);
        TRST_N = 1'b0;
        for (int step = 1; step <= RAMP_STEPS; step++) begin
            #(RAMP_NS / RAMP_STEPS);
            vdd = VDD * step / RAMP_STEPS;
            if (crossing == 0.0 && vdd >= model.SUPPLY_START_V)
                crossing = $realtime;
        end
        #(crossing + 500.0 * model.DELAY_SUPPLY_US - $realtime);
        check_dark("supply_start_delay");

        #(crossing + 1e3 * SETTLE_US - $realtime);
        for (int index = 1; index <= 6; index++)
            baseline[index] = TARGET_UA;
        check_outputs("powerup_outputs", SETTLED);
        for (int index = 1; index <= 6; index++)
            baseline[index] = seen_ua(index);
        check_controls("powerup_controls");
        check_one_tap("powerup_one_tap");

        // The model's current falls as the tap rises, so a higher code gives more current
        problem = "";
        for (int tap = 0; tap < TAPS - 1; tap++)
            if (problem == "" && !(model.trim_gain(tap) > model.trim_gain(tap + 1)))
                problem = $sformatf("gain %.6f at tap %0d, %.6f at tap %0d", model.trim_gain(tap), tap,
                                    model.trim_gain(tap + 1), tap + 1);
        check("trim_gain_falls_with_tap", problem == "", problem);
        check("trim_gain_untrimmed", model.trim_gain(UNTRIMMED_TAP) == 1.0,
              $sformatf("gain %.6f at the untrimmed tap", model.trim_gain(UNTRIMMED_TAP)));

        // Every code through TRIM_IN with TRST_N held low
        for (int code = -64; code < 64; code++) begin
            set_trim_in(code);
            #(TCK_NS);
            check_controls($sformatf("trim_in_%0d_controls", code));
            check_one_tap($sformatf("trim_in_%0d_one_tap", code));
        end

        // Both ends and beyond, through TRIM_IN; codes beyond the range hold the end taps
        set_trim_in(37);
        wait_after_edge(TRIM_SETTLE_US);
        check_outputs("trim_in_37_outputs", TIGHT);
        for (int index = 1; index <= 6; index++)
            top_ua[index] = seen_ua(index);
        check("trim_in_37_more_current", ip1 > baseline[1] && in1 > baseline[5],
              $sformatf("IP1 %.4f and IN1 %.4f uA at code 37, %.4f and %.4f uA untrimmed",
                        ip1, in1, baseline[1], baseline[5]));
        set_trim_in(63);
        wait_after_edge(TRIM_SETTLE_US);
        check_same_outputs("trim_in_63_outputs", 1'b1);

        set_trim_in(-42);
        wait_after_edge(TRIM_SETTLE_US);
        check_outputs("trim_in_minus_42_outputs", TIGHT);
        for (int index = 1; index <= 6; index++)
            bottom_ua[index] = seen_ua(index);
        check("trim_in_minus_42_less_current", ip1 < baseline[1] && in1 < baseline[5],
              $sformatf("IP1 %.4f and IN1 %.4f uA at code -42, %.4f and %.4f uA untrimmed",
                        ip1, in1, baseline[1], baseline[5]));
        set_trim_in(-64);
        wait_after_edge(TRIM_SETTLE_US);
        check_same_outputs("trim_in_minus_64_outputs", 1'b0);

        set_trim_in(0);
        wait_after_edge(TRIM_SETTLE_US);
        check_outputs("trim_in_untrimmed_outputs", TIGHT);

        // Reset released with TCK low
        #(TCK_NS);
        TRST_N = 1'b1;
        #(5 * TCK_NS);
        check_controls("trst_release_controls");
        check_outputs("trst_release_outputs", TIGHT);

        // Every selection, ending with none selected
        for (int step = 1; step <= 8; step++) begin
            selection = step % 8;
            word_name = $sformatf("select_%0d", selection);
            send_word(word_name, word(1'b0, 0, 5'(selection)));
            wait_after_edge(2.0);
            check_controls({word_name, "_controls"});
            check_outputs({word_name, "_outputs"}, TIGHT);
            check_itest({word_name, "_itest"});
        end

        // TDO gives out the previous word during the next thirteen clocks
        sent = 13'b1011001110110;
        send("tdo_first", 16'(sent), WIDTH, 1'b0);
        send("tdo_second", 16'(13'b0010100110101), WIDTH, 1'b0);
        problem = "";
        for (int position = 0; position < WIDTH; position++)
            if (tdo_samples[position] !== sent[WIDTH - 1 - position])
                problem = $sformatf("TDO differed from the word %b at clock %0d", sent, position);
        check("tdo_word", problem == "", problem);

        // Power-down with IP1 selected, and its release
        send_word("power_down", word(1'b0, 0, 5'b01001));
        wait_after_edge(1.0);
        check_controls("power_down_controls");
        check_dark("power_down_outputs");
        wait_after_edge(SETTLE_US);
        check_dark("power_down_held");

        send_word("power_up", word(1'b0, 0, 5'b00001));
        wait_after_edge(model.DELAY_ENABLE_US / 2);
        check_dark("power_up_restart");
        wait_after_edge(SETTLE_US);
        check_outputs("power_up_settle", SETTLED);
        check_itest("power_up_itest");

        // KICK with IP2 selected, held for 100 us, and its release
        send_word("kick", word(1'b0, 0, 5'b10010));
        wait_after_edge(1.0);
        check_controls("kick_controls");
        check_dark("kick_outputs");
        wait_after_edge(100.0);
        check_dark("kick_held");

        send_word("kick_release", word(1'b0, 0, 5'b00010));
        wait_after_edge(model.DELAY_ENABLE_US / 2);
        check_dark("kick_release_restart");
        wait_after_edge(SETTLE_US);
        check_outputs("kick_release_settle", SETTLED);
        check_itest("kick_release_itest");

        // TLD one clock early: 00101 is meant, but the load edge comes after twelve bits and takes
        // bit 0 of the previous word (SEL 4) along, so the register gets SEL 2.
        send_word("early_setup", word(1'b0, 0, 5'b00100));
        wait_after_edge(2.0);
        send("tld_early", 16'(word(1'b0, 0, 5'b00101) >> 1), WIDTH - 1, 1'b1);
        wait_after_edge(2.0);
        check_controls("tld_early_controls");
        check_outputs("tld_early_outputs", TIGHT);
        check_itest("tld_early_itest");

        // TLD one clock late: 00011 is meant, one more 0 is shifted, and the register gets SEL 6
        send("tld_late", 16'(word(1'b0, 0, 5'b00011)) << 1, WIDTH + 1, 1'b1);
        wait_after_edge(2.0);
        check_controls("tld_late_controls");
        check_outputs("tld_late_outputs", TIGHT);
        check_itest("tld_late_itest");

        // EN low with IN2 selected, and EN high again
        #(TCK_NS);
        EN = 1'b0;
        edge_time = $realtime;
        wait_after_edge(1.0);
        check_controls("enable_low_controls");
        check_dark("enable_low_outputs");

        wait_after_edge(SETTLE_US);
        EN = 1'b1;
        edge_time = $realtime;
        wait_after_edge(model.DELAY_ENABLE_US / 2);
        check_dark("enable_high_restart");
        wait_after_edge(SETTLE_US);
        check_outputs("enable_high_settle", SETTLED);
        check_itest("enable_high_itest");

        // TRST_N asserted while running: the selection clears, the outputs stay
        #(TCK_NS);
        TRST_N = 1'b0;
        #(TCK_NS);
        check_controls("trst_clear_controls");
        check_outputs("trst_clear_outputs", TIGHT);

        // A word with TEN set, shifted and loaded while TRST_N is held low, takes nothing over
        send_word("trst_held", word(1'b1, 20, 5'b00001));
        wait_after_edge(2.0);
        check_controls("trst_held_controls");
        check_one_tap("trst_held_one_tap");
        check_outputs("trst_held_outputs", TIGHT);

        TRST_N = 1'b1;
        #(TCK_NS);
        send_word("after_trst", word(1'b0, 0, 5'b00101));
        wait_after_edge(2.0);
        check_controls("after_trst_controls");
        check_itest("after_trst_itest");

        // TEN overrides TRIM_IN, and TRIM_IN takes over again once TEN is cleared
        set_trim_in(10);
        wait_after_edge(TRIM_SETTLE_US);
        check_controls("override_trim_in_controls");
        check_outputs("override_trim_in_outputs", TIGHT);

        watch_outputs = 1'b0;
        send_word("override_set", word(1'b1, -30, 5'b00001));
        watch_outputs = 1'b1;
        wait_after_edge(TRIM_SETTLE_US);
        check_controls("override_set_controls");
        check_one_tap("override_set_one_tap");
        check_outputs("override_set_outputs", TIGHT);
        check_itest("override_set_itest");

        set_trim_in(-5);
        wait_after_edge(TRIM_SETTLE_US);
        check_controls("override_holds_controls");
        check_outputs("override_holds_outputs", TIGHT);

        watch_outputs = 1'b0;
        send_word("override_release", word(1'b0, -30, 5'b00001));
        watch_outputs = 1'b1;
        wait_after_edge(TRIM_SETTLE_US);
        check_controls("override_release_controls");
        check_one_tap("override_release_one_tap");
        check_outputs("override_release_outputs", TIGHT);

        watch_outputs = 1'b0;
        send_word("override_zero", word(1'b1, 0, 5'b00001));
        watch_outputs = 1'b1;
        wait_after_edge(TRIM_SETTLE_US);
        check_controls("override_zero_controls");
        check_outputs("override_zero_outputs", TIGHT);

        // TRST_N clears the override as well
        watch_outputs = 1'b0;
        send_word("override_before_trst", word(1'b1, 30, 5'b00001));
        watch_outputs = 1'b1;
        wait_after_edge(TRIM_SETTLE_US);
        check_controls("override_before_trst_controls");
        #(TCK_NS);
        TRST_N = 1'b0;
        edge_time = $realtime;
        #(TCK_NS);
        check_controls("override_trst_controls");
        wait_after_edge(TRIM_SETTLE_US);
        check_outputs("override_trst_outputs", TIGHT);
        TRST_N = 1'b1;
        #(TCK_NS);

        // Every code through the register, with TRIM_IN held at another one
        set_trim_in(25);
        #(TCK_NS);
        watch_outputs = 1'b0;
        for (int code = -64; code < 64; code++) begin
            send_word($sformatf("register_%0d", code), word(1'b1, code, 5'b00001));
            wait_after_edge(1.0);
            check_controls($sformatf("register_%0d_controls", code));
            check_one_tap($sformatf("register_%0d_one_tap", code));
        end

        // Both ends and beyond, through the register
        send_word("register_38", word(1'b1, 38, 5'b00001));
        wait_after_edge(TRIM_SETTLE_US);
        check_same_outputs("register_38_outputs", 1'b1);
        check_itest("register_38_itest");
        send_word("register_minus_43", word(1'b1, -43, 5'b00001));
        wait_after_edge(TRIM_SETTLE_US);
        check_same_outputs("register_minus_43_outputs", 1'b0);
        check_itest("register_minus_43_itest");
        send_word("register_release", word(1'b0, -43, 5'b00001));
        wait_after_edge(TRIM_SETTLE_US);
        watch_outputs = 1'b1;
        check_controls("register_release_controls");
        check_outputs("register_release_outputs", TIGHT);

        check("tdo_reference", tdo_misses == 0,
              $sformatf("TDO differed from the reference before %0d rising edges", tdo_misses));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("logic_tb finished");
        $finish;
    end

    initial begin
        #(WATCHDOG_NS);
        $display("logic_tb stopped by its watchdog at %.0f ns", $realtime);
        $finish;
    end

endmodule
