// Sinc3 decimator

module sinc3 #(
    parameter int M = 16,
    parameter int WIDTH = 13  // 3 log2(M) + 1 holds M^3 = 4096
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             bit_in,
    output logic [WIDTH-1:0] data,
    output logic             valid
);

    // Wrap-around arithmetic is exact because every output lies in 0 to M^3
    logic [WIDTH-1:0] integ1, integ2, integ3;
    logic [WIDTH-1:0] comb1_delay, comb2_delay, comb3_delay;
    logic [WIDTH-1:0] comb1, comb2, comb3;
    logic [$clog2(M)-1:0] phase;

    // Integrators at the bit rate
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
        end else begin
            integ1 <= integ1 + WIDTH'(bit_in);
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
        end
    end

    // Decimation phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) phase <= '0;
        else phase <= phase + 1'b1;
    end

    // Combs at the output rate
    assign comb1 = integ3 - comb1_delay;
    assign comb2 = comb1 - comb2_delay;
    assign comb3 = comb2 - comb3_delay;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
            data <= '0;
            valid <= 1'b0;
        end else begin
            valid <= phase == '1;
            if (phase == '1) begin
                comb1_delay <= integ3;
                comb2_delay <= comb1;
                comb3_delay <= comb2;
                data <= comb3;
            end
        end
    end

endmodule
