`timescale 1ns / 1ps

// Reset test of giabo_ctrl and the model, from unknown inputs

module reset_tb;

    localparam real VDD = 1.8;
    localparam real RAMP_NS = 10000.0;
    localparam int  RAMP_STEPS = 1000;
    localparam real SETTLE_NS = 50000.0;
    localparam real TCK_NS = 1000.0;

    real  vdd = 0.0;
    real  temp = 27.0;
    logic TCK = 1'bx;
    logic TDI = 1'bx;
    logic TLD = 1'bx;
    logic TRST_N = 1'b0;

    // One model with EN low and an unfused TRIM_IN, one with EN high and TRIM_IN at code -42
    genvar level;
    generate
        for (level = 0; level < 2; level++) begin : en
            logic       TDO;
            logic [6:0] TRIM_IN = level == 1 ? 7'(-42) : 7'd0;
            real        ip1, ip2, ip3, ip4, in1, in2, itest;

            giabo_model model (
                .vdd(vdd), .temp(temp), .EN(level == 1), .TCK(TCK), .TDI(TDI), .TLD(TLD), .TRST_N(TRST_N),
                .TRIM_IN(TRIM_IN), .TDO(TDO),
                .ip1(ip1), .ip2(ip2), .ip3(ip3), .ip4(ip4), .in1(in1), .in2(in2), .itest(itest)
            );
        end
    endgenerate

    // Counting
    string netlist = "rtl";
    int    unknowns = 0;

    task automatic look(input string point, input string signal, input logic value);
        if ($isunknown(value)) begin
            unknowns++;
            $display("FAIL reset_%s_%s: %s is %b after TRST_N was asserted", netlist, point, signal, value);
        end
    endtask

    task automatic look_real(input string point, input string signal, input real value);
        if (!(value - value == 0.0)) begin
            unknowns++;
            $display("FAIL reset_%s_%s: %s is %f after TRST_N was asserted", netlist, point, signal, value);
        end
    endtask

    // {TDO, off, off_b, kick, kick_b, tsel[5:0], tr_b[9:0], tc_b[7:0]}
    task automatic look_bits(input string point, input string prefix, input logic [28:0] controls);
        string names[0:4] = '{"TDO", "off", "off_b", "kick", "kick_b"};
        for (int bit_index = 0; bit_index < 5; bit_index++)
            look(point, {prefix, names[bit_index]}, controls[28 - bit_index]);
        for (int bit_index = 0; bit_index < 6; bit_index++)
            look(point, $sformatf("%stsel[%0d]", prefix, bit_index), controls[18 + bit_index]);
        for (int bit_index = 0; bit_index < 10; bit_index++)
            look(point, $sformatf("%str_b[%0d]", prefix, bit_index), controls[8 + bit_index]);
        for (int bit_index = 0; bit_index < 8; bit_index++)
            look(point, $sformatf("%stc_b[%0d]", prefix, bit_index), controls[bit_index]);
    endtask

    task automatic survey(input string point);
        look_bits(point, "EN low, giabo_ctrl ",
                  {en[0].model.control.TDO, en[0].model.control.off, en[0].model.control.off_b,
                   en[0].model.control.kick, en[0].model.control.kick_b, en[0].model.control.tsel,
                   en[0].model.control.tr_b, en[0].model.control.tc_b});
        look_bits(point, "EN high, giabo_ctrl ",
                  {en[1].model.control.TDO, en[1].model.control.off, en[1].model.control.off_b,
                   en[1].model.control.kick, en[1].model.control.kick_b, en[1].model.control.tsel,
                   en[1].model.control.tr_b, en[1].model.control.tc_b});

        look(point, "EN low, model TDO", en[0].TDO);
        look_real(point, "EN low, model ip1", en[0].ip1);
        look_real(point, "EN low, model ip2", en[0].ip2);
        look_real(point, "EN low, model ip3", en[0].ip3);
        look_real(point, "EN low, model ip4", en[0].ip4);
        look_real(point, "EN low, model in1", en[0].in1);
        look_real(point, "EN low, model in2", en[0].in2);
        look_real(point, "EN low, model itest", en[0].itest);

        look(point, "EN high, model TDO", en[1].TDO);
        look_real(point, "EN high, model ip1", en[1].ip1);
        look_real(point, "EN high, model ip2", en[1].ip2);
        look_real(point, "EN high, model ip3", en[1].ip3);
        look_real(point, "EN high, model ip4", en[1].ip4);
        look_real(point, "EN high, model in1", en[1].in1);
        look_real(point, "EN high, model in2", en[1].in2);
        look_real(point, "EN high, model itest", en[1].itest);
    endtask

    task automatic clock_unknown(input int count);
        for (int cycle = 0; cycle < count; cycle++) begin
            #(TCK_NS / 2) TCK = 1'b1;
            #(TCK_NS / 2) TCK = 1'b0;
        end
        #(TCK_NS / 2) TCK = 1'bx;
        #(TCK_NS / 2) TCK = 1'b1;
        #(TCK_NS / 2) TCK = 1'bx;
    endtask

    initial begin
        void'($value$plusargs("netlist=%s", netlist));

        // TRST_N low from time zero, every other port input unknown
        #1;
        survey("start");

        // Supply ramp, then the settled outputs
        for (int step = 1; step <= RAMP_STEPS; step++) begin
            #(RAMP_NS / RAMP_STEPS);
            vdd = VDD * step / RAMP_STEPS;
        end
        #(SETTLE_NS);
        survey("powered");

        // Clock edges while TRST_N is held low, TDI and TLD still unknown
        clock_unknown(8);
        #(TCK_NS);
        survey("clocked");

        TLD = 1'b1;
        clock_unknown(2);
        TLD = 1'bx;
        #(TCK_NS);
        survey("clocked_load");

        // Released and clocked with unknown data, so every flop goes unknown, then asserted again
        TRST_N = 1'b1;
        clock_unknown(14);
        TLD = 1'b1;
        clock_unknown(1);
        TLD = 1'bx;
        #(TCK_NS);
        TRST_N = 1'b0;
        #(TCK_NS);
        survey("asserted");
        #(SETTLE_NS);
        survey("asserted_settled");

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_tb finished");
        $finish;
    end

endmodule
