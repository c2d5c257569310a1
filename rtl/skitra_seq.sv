`timescale 1ns / 1ps

module skitra_seq #(
    parameter int WAKE_EDGES = 18
) (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic wake,
    output logic bias_on,
    output logic drive_on,
    output logic ready
);

    // edges 1 and 2 pass the synchroniser and edge 3 enters bias, so bias
    // counts up to WAKE_EDGES - 4 and the edge after that sets ready
    localparam int BIAS_COUNT = WAKE_EDGES - 4;

    logic       reset_meta, reset_n;
    logic       wake_meta, wake_sync;
    logic [3:0] count;

    // reset: asserted at once, released through two flops
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // wake synchroniser
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            wake_meta <= 1'b0;
            wake_sync <= 1'b0;
        end else begin
            wake_meta <= wake;
            wake_sync <= wake_meta;
        end
    end

    // off, bias (counting) and on, held in the output flops
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            bias_on  <= 1'b0;
            drive_on <= 1'b0;
            ready    <= 1'b0;
            count    <= '0;
        end else if (!wake_sync) begin
            bias_on  <= 1'b0;
            drive_on <= 1'b0;
            ready    <= 1'b0;
            count    <= '0;
        end else if (!bias_on) begin
            bias_on <= 1'b1;
        end else if (!ready) begin
            if (count == 4'(BIAS_COUNT)) begin
                drive_on <= 1'b1;
                ready    <= 1'b1;
            end else begin
                count <= count + 4'd1;
            end
        end
    end

endmodule
