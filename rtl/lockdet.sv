// Lock detector on the cumulative difference of ref and div edge counts.
//
// The div count crosses in Gray code and is sampled on the falling edge of ref, where in lock it
// never changes. The difference stays constant while no cycle slips, so we declare lock after
// LOCK_CYCLES ref cycles without a change and report any later change as a slip (moved).

`timescale 1ps / 1fs

module lockdet #(
    parameter int LOCK_CYCLES = 1024
) (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic div_clk,
    input  logic div_rst_n,

    input  logic run,               // ref domain: PFD on
    output logic lock,              // LOCK_CYCLES without a change, until the next change
    output logic moved              // the difference changed this cycle
);

    logic [7:0] div_count, div_gray, gray_meta, gray_ref, div_ref, ref_count, diff, diff_last;
    logic [10:0] quiet;

    // div side
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            div_count <= '0;
            div_gray  <= '0;
        end else begin
            div_count <= div_count + 8'd1;
            div_gray  <= div_count ^ (div_count >> 1);
        end
    end

    // into ref: sampled on the falling edge, then taken on the rising edge. The second stage
    // gives the first half a cycle to settle and leaves the decode and the difference a whole
    // cycle, which they need at the slow corner.
    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            gray_meta <= '0;
        else
            gray_meta <= div_gray;
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            gray_ref <= '0;
        else
            gray_ref <= gray_meta;
    end

    always_comb
        for (int i = 0; i < 8; i++)
            div_ref[i] = ^(gray_ref >> i);

    assign diff = ref_count - div_ref;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_count <= '0;
            diff_last <= '0;
            quiet     <= '0;
            lock      <= 1'b0;
            moved     <= 1'b0;
        end else begin
            ref_count <= ref_count + 8'd1;
            diff_last <= diff;
            moved     <= run && diff != diff_last;
            if (!run || diff != diff_last) begin
                quiet <= '0;
                lock  <= 1'b0;
            end else if (quiet == 11'(LOCK_CYCLES - 1)) begin
                lock <= 1'b1;
            end else begin
                quiet <= quiet + 11'd1;
            end
        end
    end

endmodule
