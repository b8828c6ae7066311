`timescale 1ns / 1ps

// Model side of the model bench: plays the schedule that the transistor deck plays and
// prints the model's currents at each read. scripts/model_bench.py writes model_run.svh
// (supply, temperature, schedule file and the fitted parameters) into the run folder.
`include "model_run.svh"

module model_tb;

    real        vdd = 0.0;
    real        temp = `MODEL_TEMP;
    logic       EN = 1'b1;
    logic       TCK = 1'b0;
    logic       TDI = 1'b0;
    logic       TLD = 1'b0;
    logic       TRST_N = 1'bx;
    logic [6:0] TRIM_IN = '0;
    logic       TDO;
    real        ip1, ip2, ip3, ip4, in1, in2, itest;

    giabo_model #(`MODEL_PARAMETERS) dut (.*);

    // supply ramp from zero in 1 us, and the register clear released at 5 us, as in the deck
    initial begin
        for (int step = 1; step <= 100; step++) begin
            #10 vdd = `MODEL_VDD * step / 100.0;
        end
    end

    // TRST_N starts undriven and goes low at 1 ns. A low held from time zero gives the RTL flops no
    // negedge, so they would stay unknown after the release, while the transistors clear.
    initial begin
        #1 TRST_N = 1'b0;
        #4999 TRST_N = 1'b1;
    end

    // one bit a microsecond, with TCK rising in its middle
    task automatic shift_bit(input logic bit_value);
        TDI = bit_value;
        #500 TCK = 1'b1;
        #500 TCK = 1'b0;
        TDI = 1'b0;
    endtask

    // the load edge, with TLD high
    task automatic load_word();
        TLD = 1'b1;
        #500 TCK = 1'b1;
        #500 TCK = 1'b0;
        TLD = 1'b0;
    endtask

    // TRST_N low for 1 us clears both registers
    task automatic clear_pulse();
        TRST_N = 1'b0;
        #1000 TRST_N = 1'b1;
    endtask

    // schedule
    integer      file;
    integer      count;
    // Icarus compares a string variable wrongly in a case statement, so the entry kind is a vector.
    logic [63:0] kind;
    real         at_us;
    integer      value;

    initial begin
        file = $fopen(`MODEL_SCHEDULE, "r");
        if (file == 0) begin
            $display("model_tb: cannot open %s", `MODEL_SCHEDULE);
            $finish;
        end
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f %d\n", kind, at_us, value);
            if (count != 3) begin
                $display("model_tb: unreadable schedule line");
                $finish;
            end
            if (at_us * 1e3 < $realtime) begin
                $display("model_tb: schedule out of order at %f us", at_us);
                $finish;
            end
            #(at_us * 1e3 - $realtime);
            if (kind == "shift")
                shift_bit(value[0]);
            else if (kind == "load")
                load_word();
            else if (kind == "trst")
                clear_pulse();
            else if (kind == "trim")
                TRIM_IN = value[6:0];
            else if (kind == "en")
                EN = value[0];
            else if (kind == "read")
                $display("read %0d %.6f %.6f %.6f %.6f %.6f %.6f %.6f", value, ip1, ip2, ip3, ip4, in1, in2, itest);
            else begin
                $display("model_tb: unknown schedule entry %0s", kind);
                $finish;
            end
        end
        $fclose(file);
        $display("noise_na %.4f %.4f %.4f %.4f %.4f %.4f", dut.noise_na(1), dut.noise_na(2),
                 dut.noise_na(3), dut.noise_na(4), dut.noise_na(5), dut.noise_na(6));
        $display("model_tb: end");
        $finish;
    end

endmodule
