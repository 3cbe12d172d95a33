// Controller testbench
`timescale 1ns / 1ps

module tb_cdc_ctrl;

    localparam real PERIOD = 200.0;
    localparam int  AHEAD = -1;
    localparam int  FAULT = -2;
    localparam int  OVERFLOW = -3;
    localparam int  DEPTH = 300;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        ref_sel = 1'b0;
    logic        lead = 1'b0;
    logic        hit = 1'b0;
    logic        ovf = 1'b0;
    logic        corr = 1'b0;
    logic [6:0]  turns = '0;
    logic [14:0] tdc_q = '0;

    logic        step;
    logic        tdc_clr;
    logic        s_sense;
    logic        s_cref;
    logic        s_vref;
    logic        s_chg;
    logic [7:0]  count;
    logic [7:0]  fine;
    logic        done;

    cdc_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Readings of the stand-in front end, per input: 0 sensor, 1 reference capacitor
    int calibration[2][16];
    int discharge[2][DEPTH];

    int passed = 0;
    int failed = 0;
    int index_since_charge = 0;
    bit discharging = 1'b0;

    // Count measured edges since the charge switch opened
    always @(negedge s_chg) begin
        discharging = 1'b1;
        index_since_charge = 0;
    end

    always @(posedge s_vref) discharging = 1'b0;

    // Encode a reading as the TDC would hold it
    task automatic present(input int value);
        int position;
        int whole;
        logic [14:0] toggled;
        if (value == AHEAD) begin
            lead = 1'b0;
            hit  = 1'b1;
            return;
        end
        lead = 1'b1;
        if (value == FAULT) begin
            hit = 1'b0;
            return;
        end
        hit = 1'b1;
        if (value == OVERFLOW) begin
            ovf = 1'b1;
            return;
        end
        position = value % 30;
        whole    = value / 30;
        // Count the turn early, as the counter does 22 stage delays into it, and flag it with corr
        if (position >= 22) begin
            corr  = 1'b1;
            turns = 7'(whole + 1);
        end else begin
            corr  = 1'b0;
            turns = 7'(whole);
        end
        toggled = '0;
        for (int index = 0; index < 15; index++)
            toggled[index] = position <= 15 ? index < position : index >= position - 15;
        // the sampling flip-flops give out the inverse of the stage levels, which rest at 15'h5555
        tdc_q = ~(toggled ^ 15'h5555);
    endtask

    // Answer each measured edge, as the chains and TDC would
    always @(posedge step) begin
        int selected;
        int value;
        selected = s_cref ? 1 : 0;
        if (discharging)
            index_since_charge++;
        #50;
        if (s_vref)
            value = calibration[selected][0];
        else if (discharging)
            value = discharge[selected][index_since_charge < DEPTH ? index_since_charge : DEPTH - 1];
        else
            value = AHEAD;
        if (!tdc_clr)
            present(value);
        else
            lead = value != AHEAD;
    end

    // Return the comparator low after the clearing edge
    always @(negedge step) begin
        #30;
        lead = 1'b0;
    end

    always @(posedge tdc_clr) begin
        hit   = 1'b0;
        ovf   = 1'b0;
        corr  = 1'b0;
        turns = '0;
        tdc_q = '0;
    end

    task automatic check(input string name, input bit condition);
        if (condition) begin
            passed++;
            $display("pass: %s", name);
        end else begin
            failed++;
            $display("FAIL: %s (count %0d fine %0d)", name, count, fine);
        end
    endtask

    task automatic wait_done(output bit seen, input int limit_periods);
        seen = 1'b0;
        for (int period = 0; period < limit_periods && !seen; period++) begin
            @(posedge clk);
            #1;
            seen = done;
        end
    endtask

    task automatic expect_code(input string name, input int expected_count, input int expected_fine);
        bit seen;
        wait_done(seen, 2000);
        check($sformatf("%s: count %0d fine %0d", name, expected_count, expected_fine),
              seen && count == 8'(expected_count) && fine == 8'(expected_fine));
    endtask

    task automatic sensor_ramp(input int selected, input int first_valid, input int start, input int increment);
        for (int index = 0; index < DEPTH; index++)
            discharge[selected][index] = index < first_valid ? AHEAD : start + (index - first_valid) * increment;
    endtask

    task automatic restart();
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #7 rst_n = 1'b1;
    endtask

    bit seen;
    int odd_even;
    int target;

    initial begin
        // Exact tie at the crossing: stop only when a reading exceeds out1
        for (int index = 0; index < 16; index++) begin
            calibration[0][index] = 500;
            calibration[1][index] = 400;
        end
        for (int index = 0; index < DEPTH; index++) begin
            discharge[0][index] = AHEAD;
            discharge[1][index] = AHEAD;
        end
        discharge[0][4] = 300;
        discharge[0][5] = 420;
        discharge[0][6] = 500;
        discharge[0][7] = 560;
        sensor_ramp(1, 3, 250, 70);

        // Reset test: a few clocks with rst_n low, then no unknown output
        // Reduction XOR is unknown when any bit is, since $isunknown misreads concatenations in Icarus
        #(3 * PERIOD);
        check("outputs known in reset", (^{step, tdc_clr, s_sense, s_cref, s_vref, s_chg, count, fine, done}) !== 1'bx);
        check("mux open and TDC clear in reset", {s_sense, s_cref, s_vref, s_chg} == 4'b0000 && tdc_clr);
        #7 rst_n = 1'b1;
        expect_code("tie at the crossing", 6, 0);
        check("outputs known after conversion", (^{step, tdc_clr, s_sense, s_cref, s_vref, s_chg, count, fine, done}) !== 1'bx);

        // Interpolated crossing
        discharge[0][6] = 480;
        discharge[0][7] = 540;
        expect_code("interpolation", 6, 256 * (8000 - 16 * 480) / (16 * 60));
        discharge[0][7] = 501;
        expect_code("just above out1", 6, 256 * (8000 - 16 * 480) / (16 * 21));

        // Invalid readings give all ones or all zeros
        discharge[0][6] = FAULT;
        expect_code("discharge reading without stop", 255, 255);
        discharge[0][6] = OVERFLOW;
        expect_code("discharge reading overflowed", 255, 255);
        discharge[0][6] = 480;
        discharge[0][5] = AHEAD;
        discharge[0][4] = AHEAD;
        discharge[0][6] = 520;
        expect_code("crossing without a valid previous reading", 255, 255);
        sensor_ramp(0, 4, 300, 0);
        expect_code("no crossing within 255 steps", 255, 255);
        calibration[0][0] = FAULT;
        expect_code("calibration without stop", 0, 0);
        calibration[0][0] = 500;

        // Reset a running converter after odd and even numbers of clocks
        sensor_ramp(0, 4, 300, 60);
        target = 256 * (8000 - 16 * 480) / (16 * 60);
        expect_code("ramp before resets", 7, target);
        for (odd_even = 0; odd_even < 6; odd_even++) begin
            repeat (37 + 17 * odd_even) @(posedge clk);
            restart();
            expect_code($sformatf("after reset %0d clocks into a conversion", 37 + 17 * odd_even), 7, target);
        end

        // Change the input in every phase: the next done belongs to the new input
        for (int phase = 0; phase < 5; phase++) begin
            for (int direction = 0; direction < 2; direction++) begin
                restart();
                ref_sel = 1'(direction);
                if (direction == 1) expect_code("reference before change", 5, 256 * (6400 - 16 * 390) / (16 * 70));
                else expect_code("sensor before change", 7, target);
                wait (dut.phase == phase);
                repeat (3) @(posedge clk);
                ref_sel = ~ref_sel;
                if (ref_sel) expect_code($sformatf("to the reference in phase %0d", phase), 5, 256 * (6400 - 16 * 390) / (16 * 70));
                else expect_code($sformatf("to the sensor in phase %0d", phase), 7, target);
            end
        end
        ref_sel = 1'b0;

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #50_000_000;
        $display("FAIL: time-out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
