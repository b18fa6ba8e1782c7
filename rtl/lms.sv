// Sign-sign LMS of the DTC gain, clocked by div.
//
// We capture late on the falling edge of ref and use it on the next div edge, so it always
// belongs to the reference edge just past, whose code came from the residue two div edges back.
// The residue's sign is therefore carried through two registers to meet it. The capture flop and
// the div flops behind it form a timed path with no synchroniser.

`timescale 1ps / 1fs

module lms #(
    parameter logic [14:0] GAIN_RESET  = 15'd23552,
    parameter int          RANGE_LIMIT = 256
) (
    input  logic        div_clk,
    input  logic        div_rst_n,
    input  logic        ref_clk,
    input  logic        ref_rst_n,

    input  logic        late,           // BBPD: 1 when div rose after refd
    input  logic        run,            // locked and enabled
    input  logic        clear,          // from CTRL.EN to the first lock: drop DTC_RANGE
    input  logic [2:0]  mu,             // step 2^-(mu+1) of a code
    input  logic        load,           // take preset now
    input  logic [14:0] preset,
    input  logic [15:0] residue,        // accumulator register, before this edge's update
    input  logic        clip,           // code clipped, registered with that code

    output logic [14:0] gain,           // 7 integer, 8 fractional bits
    output logic        dtc_range
);

    logic        late_ref;
    logic [1:0]  sign_1, sign_2;        // {nonzero, negative} of r - 1/2
    logic        clip_1;
    logic [7:0]  step;
    logic [8:0]  range_count;
    logic [14:0] increased;
    logic        nonzero, negative, overflow;
    logic [14:0] gain_next [2];         // for late_ref = 0 and 1
    logic [8:0]  count_next [2];

    // capture mid-window
    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            late_ref <= 1'b0;
        else
            late_ref <= late;
    end

    assign step    = 8'd128 >> mu;
    assign {overflow, increased} = {1'b0, gain} + {8'd0, step};
    assign {nonzero, negative} = sign_2;

    // The next gain and range count for either value of late. late_ref has half a reference cycle
    // less than the div registers, so it only selects between the two at the end of the path.
    always_comb begin
        for (int value = 0; value < 2; value++) begin
            logic raise, lower, limited, clipped;

            // late (div after refd) with r < 1/2: the code moves too little with the residue, raise g
            raise   = nonzero && (1'(value) == negative);
            lower   = nonzero && (1'(value) != negative);
            limited = (raise && overflow) || (lower && gain < 15'(step));
            clipped = clip_1 || (raise && overflow);

            gain_next[value] = gain;
            if (run && !limited) begin
                if (raise) gain_next[value] = increased;
                else if (lower) gain_next[value] = gain - 15'(step);
            end else if (run) begin
                gain_next[value] = raise ? '1 : '0;
            end

            // DTC_RANGE: +1 for a clipped update (code or gain at its limit), -1 for one that lowers g
            count_next[value] = range_count;
            if (run && !load) begin
                if (clipped && !lower && range_count != 9'(RANGE_LIMIT))
                    count_next[value] = range_count + 9'd1;
                else if (lower && !clipped && range_count != 9'd0)
                    count_next[value] = range_count - 9'd1;
            end
        end
    end

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            sign_1      <= '0;
            sign_2      <= '0;
            clip_1      <= 1'b0;
            gain        <= GAIN_RESET;
            range_count <= '0;
            dtc_range   <= 1'b0;
        end else begin
            sign_1 <= {residue != 16'd32768, residue < 16'd32768};
            sign_2 <= sign_1;
            clip_1 <= clip;

            gain <= load ? preset : gain_next[late_ref];

            if (clear) begin
                range_count <= '0;
                dtc_range   <= 1'b0;
            end else begin
                range_count <= count_next[late_ref];
                if (run && !load && range_count == 9'(RANGE_LIMIT))
                    dtc_range <= 1'b1;
            end
        end
    end

endmodule
