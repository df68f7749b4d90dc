// ---------------------------------------------------------------------------
// lockdet.sv    lock detector: eight clean reference periods
// ---------------------------------------------------------------------------

module lockdet (
    input  logic refclk,
    input  logic miss,
    input  logic preset,
    output logic valid
);

    logic       clear_n;
    logic [1:0] release_sync;
    logic       run_n;
    logic [2:0] count;

    // ---------------------------------------------------------------------------
    // Clear at once, release on the reference
    // ---------------------------------------------------------------------------

    assign clear_n = ~(miss | preset);

    always_ff @(posedge refclk or negedge clear_n)
        if (!clear_n) release_sync <= 2'b00;
        else          release_sync <= {release_sync[0], 1'b1};

    assign run_n = release_sync[1];

    // ---------------------------------------------------------------------------
    // Count of clean periods
    // ---------------------------------------------------------------------------
    // The period that ends on the edge which sets release_sync[1] is the
    // first clean one. The count runs from the next edge and valid rises on
    // its seventh, so valid marks eight clean periods in all.

    always_ff @(posedge refclk or negedge run_n)
        if (!run_n) begin
            count <= 3'd0;
            valid <= 1'b0;
        end else if (!valid) begin
            if (count == 3'd6) valid <= 1'b1;
            else               count <= count + 3'd1;
        end

endmodule
