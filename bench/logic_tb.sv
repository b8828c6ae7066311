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
    localparam real WATCHDOG_NS = 2e6;

    // Pins
    real  vdd = 0.0;
    real  temp = 27.0;
    logic EN = 1'b1;
    logic TCK = 1'b0;
    logic TDI = 1'b0;
    logic TLD = 1'b0;
    logic TRST_N = 1'bx;
    logic TDO;
    real  ip1, ip2, ip3, ip4, in1, in2, itest;

    giabo_model model (
        .vdd(vdd), .temp(temp), .EN(EN), .TCK(TCK), .TDI(TDI), .TLD(TLD), .TRST_N(TRST_N), .TDO(TDO),
        .ip1(ip1), .ip2(ip2), .ip3(ip3), .ip4(ip4), .in1(in1), .in2(in2), .itest(itest)
    );

    // Protocol reference
    // We keep every bit taken since the last clear. The shift register is then the last five of
    // them, newest in bit 0, and a load edge copies that word.
    bit         taken[$];
    logic [4:0] reference = '0;

    function automatic logic [4:0] reference_shift();
        logic [4:0] word = '0;
        for (int age = 0; age < 5 && age < taken.size(); age++)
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

    // Expected pins from the reference
    function automatic logic [10:0] expected_controls();
        logic [4:0] shift = reference_shift();
        logic       off = !EN || reference[3];
        logic       kick = reference[4] && !off;
        logic [5:0] select = '0;
        for (int output_index = 1; output_index <= 6; output_index++)
            select[output_index - 1] = !off && reference[2:0] == output_index;
        return {shift[4], off, !off, kick, !kick, select};
    endfunction

    function automatic logic [10:0] seen_controls();
        return {TDO, model.off, model.off_b, model.kick, model.kick_b, model.tsel};
    endfunction

    real baseline[1:6];

    // Output 0 is ITEST, 1 to 6 are IP1 to IN2
    function automatic real expected_ua(input int index);
        if (!EN || reference[3] || reference[4])
            return 0.0;
        if (index > 0)
            return baseline[index];
        if (reference[2:0] >= 1 && reference[2:0] <= 6)
            return baseline[reference[2:0]];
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
    int checks = 0;
    int failures = 0;

    task automatic check(input string name, input bit pass, input string seen);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s: %s", name, seen);
        end
    endtask

    task automatic check_controls(input string name);
        logic [10:0] expected = expected_controls();
        logic [10:0] seen = seen_controls();
        check(name, seen === expected,
              $sformatf("TDO, off, off_b, kick, kick_b and tsel expected %b, saw %b", expected, seen));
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

    // Quiet while shifting
    bit          watching = 1'b0;
    string       disturbance;
    real         held[0:6];
    logic [7:0]  held_controls;

    always @(ip1, ip2, ip3, ip4, in1, in2, itest, model.off, model.kick, model.tsel) begin
        if (watching && disturbance == "") begin
            if ({model.off, model.kick, model.tsel} !== held_controls)
                disturbance = $sformatf("off, kick and tsel moved to %b %b %b at %.0f ns",
                                        model.off, model.kick, model.tsel, $realtime);
            for (int index = 0; index <= 6; index++)
                if (disturbance == "" && !near(seen_ua(index), held[index], TIGHT))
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
        logic [4:0] shift = reference_shift();
        #(TCK_NS / 4);
        tdo_samples.push_back(TDO);
        if (TDO !== shift[4])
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
    task automatic send(input string name, input logic [5:0] bits, input int count, input bit load);
        for (int index = 0; index <= 6; index++)
            held[index] = seen_ua(index);
        held_controls = {model.off, model.kick, model.tsel};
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

    task automatic send_word(input string name, input logic [4:0] word);
        send(name, {1'b0, word}, 5, 1'b1);
    endtask

    task automatic wait_after_edge(input real microseconds);
        #(edge_time + 1e3 * microseconds - $realtime);
    endtask

    // Sequence
    realtime    crossing = 0.0;
    int         selection;
    string      word_name;
    logic [4:0] sent;

    initial begin
        // Power-up, TRST_N driven low and the port idle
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
            send_word(word_name, {2'b00, 3'(selection)});
            wait_after_edge(2.0);
            check_controls({word_name, "_controls"});
            check_outputs({word_name, "_outputs"}, TIGHT);
            check_itest({word_name, "_itest"});
        end

        // TDO gives out the previous word during the next five clocks
        sent = 5'b10110;
        send("tdo_first", {1'b0, sent}, 5, 1'b0);
        send("tdo_second", 6'b001101, 5, 1'b0);
        check("tdo_word", {tdo_samples[0], tdo_samples[1], tdo_samples[2], tdo_samples[3], tdo_samples[4]} === sent,
              $sformatf("TDO expected %b over five clocks, saw %b%b%b%b%b", sent,
                        tdo_samples[0], tdo_samples[1], tdo_samples[2], tdo_samples[3], tdo_samples[4]));

        // Power-down with IP1 selected, and its release
        send_word("power_down", 5'b01001);
        wait_after_edge(1.0);
        check_controls("power_down_controls");
        check_dark("power_down_outputs");
        wait_after_edge(SETTLE_US);
        check_dark("power_down_held");

        send_word("power_up", 5'b00001);
        wait_after_edge(model.DELAY_ENABLE_US / 2);
        check_dark("power_up_restart");
        wait_after_edge(SETTLE_US);
        check_outputs("power_up_settle", SETTLED);
        check_itest("power_up_itest");

        // KICK with IP2 selected, held for 100 us, and its release
        send_word("kick", 5'b10010);
        wait_after_edge(1.0);
        check_controls("kick_controls");
        check_dark("kick_outputs");
        wait_after_edge(100.0);
        check_dark("kick_held");

        send_word("kick_release", 5'b00010);
        wait_after_edge(model.DELAY_ENABLE_US / 2);
        check_dark("kick_release_restart");
        wait_after_edge(SETTLE_US);
        check_outputs("kick_release_settle", SETTLED);
        check_itest("kick_release_itest");

        // TLD one clock early: 00101 is meant, but the load edge comes after four bits and takes
        // bit 0 of the previous word (SEL 4) along, so the register gets SEL 2.
        send_word("early_setup", 5'b00100);
        wait_after_edge(2.0);
        send("tld_early", 6'b000010, 4, 1'b1);
        wait_after_edge(2.0);
        check_controls("tld_early_controls");
        check_outputs("tld_early_outputs", TIGHT);
        check_itest("tld_early_itest");

        // TLD one clock late: 00011 is meant, one more 0 is shifted, and the register gets SEL 6
        send("tld_late", 6'b000110, 6, 1'b1);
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

        send_word("trst_held", 5'b00001);
        wait_after_edge(2.0);
        check_controls("trst_held_controls");
        check_outputs("trst_held_outputs", TIGHT);

        TRST_N = 1'b1;
        #(TCK_NS);
        send_word("after_trst", 5'b00101);
        wait_after_edge(2.0);
        check_controls("after_trst_controls");
        check_itest("after_trst_itest");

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
