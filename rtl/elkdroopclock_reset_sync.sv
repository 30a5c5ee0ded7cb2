module elkdroopclock_reset_sync (
    input  logic clk,
    input  logic async_reset_n,
    output logic reset_n
);

    logic first;

    always_ff @(posedge clk or negedge async_reset_n)
        if (!async_reset_n) begin
            first <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            first <= 1'b1;
            reset_n <= first;
        end

endmodule
