// TDC decoder testbench
`timescale 1ns / 1ps

module tb_cdc_tdc_decode;

    logic [14:0] q;
    logic [6:0]  turns;
    logic        corr;
    logic [11:0] reading;

    cdc_tdc_decode dut (.q(q), .turns(turns), .corr(corr), .reading(reading));

    int    handle;
    int    passed;
    int    failed;
    int    fields;
    int    count;
    int    correction;
    int    expected;
    string line;
    logic [14:0] written;

    initial begin
        passed = 0;
        failed = 0;
        handle = $fopen("tests/cases/tdc_decode.csv", "r");
        if (handle == 0) begin
            $display("FAIL cannot open tests/cases/tdc_decode.csv");
            $finish;
        end

        // Apply every case row, skipping comments and the header
        while ($fgets(line, handle)) begin
            if (line.len() < 2 || line[0] == "#" || line[0] == "l")
                continue;
            fields = $sscanf(line, "%b,%d,%d,%d", written, count, correction, expected);
            if (fields != 4) begin
                $display("FAIL unreadable row: %s", line);
                failed++;
                continue;
            end

            // The file lists stage levels, n0 first, and the TDC gives out their inverse
            for (int index = 0; index < 15; index++)
                q[index] = !written[14 - index];
            turns = 7'(count);
            corr  = correction[0];
            #1;

            if (reading === 12'(expected))
                passed++;
            else begin
                $display("FAIL levels %b turns %0d corr %0d read %0d expected %0d", written, count, correction, reading, expected);
                failed++;
            end
        end
        $fclose(handle);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
