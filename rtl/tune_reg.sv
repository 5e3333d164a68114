// Code word register of the filter

module tune_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [3:0] g1_in,
    input  logic [3:0] g2_in,
    output logic [3:0] g1,
    output logic [3:0] g2
);

    logic load_meta;
    logic load_sync;
    logic load_last;

    // Synchroniser and edge detect
    // These flops reset to 1, so a load held high through the release of
    // reset looks like a level and not a rise until it has been seen low.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            load_meta <= 1'b1;
            load_sync <= 1'b1;
            load_last <= 1'b1;
        end else begin
            load_meta <= load;
            load_sync <= load_meta;
            load_last <= load_sync;
        end
    end

    // Copy both words on one edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            g1 <= 4'b0111;
            g2 <= 4'b1000;
        end else if (load_sync && !load_last) begin
            g1 <= g1_in;
            g2 <= g2_in;
        end
    end

endmodule
