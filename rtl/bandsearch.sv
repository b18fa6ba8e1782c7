// Band search by counting ck2 over 64 reference cycles, with the filter preset and the PFD off.
//
// Four successive-approximation decisions find the highest band that counts below the target less
// half a band step, so the target lies between that band and the next one up (frequency rises with
// the code). A fifth count measures the member of that pair the fourth decision did not, and we
// keep the nearer one, with its count (c_band) and the pair's step for the hitless FRAC test.

`timescale 1ps / 1fs

module bandsearch #(
    parameter int SETTLE     = 16,          // ref cycles from a band change to the count
    parameter int CLEAR      = 4,           // ref cycles of fcnt_clr, inside the settling time
    parameter int GATE       = 64,          // ref cycles of fcnt_en
    parameter int HOLD       = 8,           // ref cycles from fcnt_en low to the read
    parameter logic [15:0] HALF_STEP = 16'd288   // half a band step in 1/64 count (4.5 counts)
) (
    input  logic        clk,                // ref
    input  logic        rst_n,

    input  logic        start,              // (re)starts from scratch in any state
    input  logic        manual,
    input  logic [3:0]  band_sel,
    input  logic [15:0] target,             // 1/64 count
    output logic        done,               // level, until the next start

    output logic [3:0]  band,
    output logic        fcnt_en,
    output logic        fcnt_clr,
    input  logic [9:0]  fcnt_q,

    output logic [9:0]  c_band,
    output logic [5:0]  step
);

    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, HOLDING, DECIDE, CHOOSE} phase_t;

    phase_t      phase;
    logic [6:0]  timer;
    logic [2:0]  decision;                  // 0..3 binary, 4 the neighbour
    logic [3:0]  result;
    logic [3:0]  low;                       // lower band of the final pair
    logic [9:0]  count, count_low, count_high;
    logic        slow;
    logic [3:0]  kept, pair_low;
    logic [16:0] dist_low, dist_high;

    function automatic logic [16:0] distance(input logic [15:0] target_count, input logic [9:0] measured);
        logic [15:0] scaled;
        scaled = {measured, 6'd0};
        return (target_count > scaled) ? 17'(target_count - scaled) : 17'(scaled - target_count);
    endfunction

    assign slow      = {count, 6'd0} < target - HALF_STEP;
    assign kept      = slow ? band : result;
    assign pair_low  = (kept == 4'd15) ? 4'd14 : kept;
    assign dist_low  = distance(target, count_low);
    assign dist_high = distance(target, count_high);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            timer      <= '0;
            decision   <= '0;
            result     <= '0;
            low        <= '0;
            band       <= 4'd7;
            fcnt_en    <= 1'b0;
            fcnt_clr   <= 1'b0;
            done       <= 1'b0;
            count      <= '0;
            count_low  <= '0;
            count_high <= '0;
            c_band     <= '0;
            step       <= '0;
        end else if (start) begin
            phase    <= SETTLING;
            timer    <= '0;
            decision <= '0;
            result   <= '0;
            done     <= 1'b0;
            fcnt_en  <= 1'b0;
            fcnt_clr <= !manual;
            band     <= manual ? band_sel : 4'b1000;
            if (manual) begin
                c_band <= '0;
                step   <= '0;
            end
        end else begin
            timer <= timer + 7'd1;
            case (phase)
                IDLE: timer <= '0;

                SETTLING: begin
                    if (timer == 7'(CLEAR - 1))
                        fcnt_clr <= 1'b0;
                    if (timer == 7'(SETTLE - 1)) begin
                        timer <= '0;
                        if (manual) begin
                            phase <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            phase   <= COUNTING;
                            fcnt_en <= 1'b1;
                        end
                    end
                end

                COUNTING: if (timer == 7'(GATE - 1)) begin
                    timer   <= '0;
                    phase   <= HOLDING;
                    fcnt_en <= 1'b0;
                end

                // the counter has stopped and its bits are static
                HOLDING: if (timer == 7'(HOLD - 1)) begin
                    phase <= DECIDE;
                    count <= fcnt_q;
                end

                DECIDE: begin
                    decision <= decision + 3'd1;
                    phase    <= SETTLING;
                    timer    <= '0;
                    fcnt_clr <= 1'b1;
                    if (decision < 3'd3) begin
                        result <= kept;
                        band   <= kept | (4'b0100 >> decision[1:0]);
                    end else if (decision == 3'd3) begin
                        result <= kept;
                        low    <= pair_low;
                        if (band == pair_low) begin
                            count_low <= count;
                            band      <= pair_low + 4'd1;
                        end else begin
                            count_high <= count;
                            band       <= pair_low;
                        end
                    end else begin
                        phase    <= CHOOSE;
                        fcnt_clr <= 1'b0;
                        if (band == low) count_low <= count;
                        else count_high <= count;
                    end
                end

                CHOOSE: begin
                    phase  <= IDLE;
                    done   <= 1'b1;
                    band   <= (dist_high < dist_low) ? low + 4'd1 : low;
                    c_band <= (dist_high < dist_low) ? count_high : count_low;
                    step   <= (count_high > count_low) ? 6'(count_high - count_low) : 6'd0;
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
