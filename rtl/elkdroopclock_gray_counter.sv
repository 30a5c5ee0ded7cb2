module elkdroopclock_gray_counter #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             reset_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;

    assign binary_next = binary + 1'b1;

    // the code leaves a flop of its own, so the sampled bus never sees an adder glitch
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary_next;
            gray <= binary_next ^ (binary_next >> 1);
        end

endmodule
