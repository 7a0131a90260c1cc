// Sinc3 reset test

`timescale 1ns / 1ps

module sinc3_reset_tb;

    localparam real PERIOD_NS = 3906.25;  // 256 kHz

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic bit_in = 1'b0;
    logic [12:0] data;
    logic valid;
    int seed;
    int clocks_before;
    int clocks_during;
    int clocks_after;
    int unknown = 0;
    int samples = 0;

    sinc3 dut (
        .clk(clk),
        .rst_n(rst_n),
        .bit_in(bit_in),
        .data(data),
        .valid(valid)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // Draw a new bit after every falling edge
    always @(negedge clk) bit_in <= $random(seed);

    task automatic sample();
        unknown += $countbits({valid, data}, 'x, 'z);
        samples++;
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed) || !$value$plusargs("before=%d", clocks_before)
                || !$value$plusargs("during=%d", clocks_during) || !$value$plusargs("after=%d", clocks_after))
            $fatal(1, "sinc3_reset_tb needs +seed, +before, +during and +after");
        $display("sinc3_reset_tb: seed %0d, %0d clocks before, %0d in and %0d after reset", seed, clocks_before,
                 clocks_during, clocks_after);

        // Clock random bits into registers that start unknown
        repeat (clocks_before) @(negedge clk);
        $display("sinc3_reset_tb: %0d of %0d output bits unknown before reset", $countbits({valid, data}, 'x, 'z),
                 $bits({valid, data}));

        // Assert reset a quarter period after a rising edge and look before the next edge
        @(posedge clk);
        #(PERIOD_NS / 4) rst_n = 1'b0;
        $display("sinc3_reset_tb: reset asserted");
        #1 sample();

        // Keep clocking random bits in reset
        repeat (clocks_during) begin
            @(negedge clk);
            sample();
        end

        // Release reset a quarter period before a rising edge and run past the filter's whole window
        #(PERIOD_NS / 4) rst_n = 1'b1;
        $display("sinc3_reset_tb: reset released");
        repeat (clocks_after) begin
            @(negedge clk);
            sample();
        end

        $display("sinc3_reset_tb: %0d unknown output bits in %0d samples", unknown, samples);
        $finish(0);
    end

endmodule
