// Sinc3 testbench on a case file

`timescale 1ns / 1ps

module sinc3_tb;

    localparam int MAX_BITS = 1 << 16;
    localparam real PERIOD_NS = 3906.25;  // 256 kHz
    localparam int PROGRESS_BITS = 2048;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bit_in = 1'b0;
    logic [12:0] data;
    logic valid;
    logic bits [MAX_BITS];
    string case_file;
    int count;

    sinc3 dut (
        .clk(clk),
        .rst_n(rst_n),
        .bit_in(bit_in),
        .data(data),
        .valid(valid)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    initial begin
        // Read the case
        if (!$value$plusargs("case=%s", case_file) || !$value$plusargs("bits=%d", count))
            $fatal(1, "sinc3_tb needs +case=FILE and +bits=N");
        if (count < 1 || count > MAX_BITS)
            $fatal(1, "sinc3_tb takes 1 to %0d bits, got %0d", MAX_BITS, count);
        $readmemb(case_file, bits, 0, count - 1);
        for (int i = 0; i < count; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                $fatal(1, "bit %0d of %s is not 0 or 1", i, case_file);
        $display("sinc3_tb: case %s, %0d bits", case_file, count);

        // Hold reset for two clocks, then release it between edges
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // Drive each bit ahead of its edge and read the outputs of that edge half a period later
        for (int i = 0; i < count; i++) begin
            bit_in = bits[i];
            @(negedge clk);
            if (valid !== 1'b0)
                $display("word %0d %b %0d", i, valid, data);
            if ((i + 1) % PROGRESS_BITS == 0)
                $display("sinc3_tb: %0d of %0d bits", i + 1, count);
        end

        $display("sinc3_tb: done after %0d bits", count);
        $finish(0);
    end

endmodule
