// Start-up and lock sequencer, clocked by ref.
//
// After EN we bring up the bias, the oscillator with the filter preset and the band search, then
// release the preset and enable the PFD on the next falling ref edge. Three lock-wait timeouts in
// a row park the loop with LOCK_FAIL, and a slip while locked restarts the search. A FRAC write
// within 0.65 of the measured band step of c_band is taken without a break, and one farther away
// searches again from the preset.

`timescale 1ps / 1fs

module seq #(
    parameter int BIAS_CYCLES   = 125,      // 1 us
    parameter int VCO_CYCLES    = 32,       // oscillator start with the preset on
    parameter int PRESET_CYCLES = 32,       // filter back at its preset before a new search
    parameter int LOCK_TIMEOUT  = 2500,     // 20 us
    parameter int ATTEMPTS      = 3
) (
    input  logic        clk,                // ref
    input  logic        rst_n,

    input  logic        en,
    input  logic        relock,
    input  logic        manual,
    input  logic [15:0] frac,

    output logic        search_start,
    input  logic        search_done,
    input  logic [9:0]  c_band,
    input  logic [5:0]  step,
    output logic [15:0] target,             // count over 64 ref cycles, 1/64 count

    input  logic        lock,
    input  logic        moved,

    output logic        bias_en,
    output logic        vco_en,
    output logic        pfd_en,             // changes on the falling edge
    output logic        pfd_on,             // the same request, rising-edge register
    output logic [1:0]  pre,
    output logic        locked,
    output logic        lol,
    output logic        lock_fail,
    output logic [1:0]  fails,
    output logic        starting,           // from CTRL.EN to the first lock
    output logic [3:0]  state
);

    localparam logic [3:0] OFF     = 4'd0;
    localparam logic [3:0] BIAS    = 4'd1;
    localparam logic [3:0] VCO     = 4'd2;
    localparam logic [3:0] SEARCH  = 4'd3;
    localparam logic [3:0] RELEASE = 4'd4;
    localparam logic [3:0] WAIT    = 4'd5;
    localparam logic [3:0] LOCKED  = 4'd6;
    localparam logic [3:0] LOST    = 4'd7;
    localparam logic [3:0] FAIL    = 4'd8;
    localparam logic [3:0] RESTART = 4'd9;

    localparam logic [1:0] PRESET_MID = 2'd2;

    logic [11:0] timer;
    logic [15:0] frac_q, next_target, band_count, distance;
    logic [13:0] window;                    // 0.65 of a step, times 5, 1/64 count
    logic        frac_changed, in_window;

    // 64 (14 + F/65536) counts
    assign next_target  = 16'd57344 + {4'd0, frac[15:4]};
    assign frac_changed = frac != frac_q;
    assign band_count   = {c_band, 6'd0};
    assign distance     = (next_target > band_count) ? next_target - band_count : band_count - next_target;
    assign window       = 14'(step) * 14'd208;
    assign in_window    = manual || 19'(distance) * 19'd5 <= 19'(window);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= OFF;
            timer        <= '0;
            frac_q       <= '0;
            target       <= '0;
            search_start <= 1'b0;
            bias_en      <= 1'b0;
            vco_en       <= 1'b0;
            pfd_on       <= 1'b0;
            pre          <= 2'd0;
            locked       <= 1'b0;
            lol          <= 1'b0;
            lock_fail    <= 1'b0;
            fails        <= '0;
            starting     <= 1'b1;
        end else begin
            search_start <= 1'b0;
            timer        <= timer + 12'd1;
            frac_q       <= frac;
            target       <= next_target;

            case (state)
                OFF: begin
                    timer     <= '0;
                    starting  <= 1'b1;
                    lol       <= 1'b0;
                    lock_fail <= 1'b0;
                    fails     <= '0;
                    if (en) begin
                        state   <= BIAS;
                        bias_en <= 1'b1;
                    end
                end

                BIAS: if (timer == 12'(BIAS_CYCLES - 1)) begin
                    state  <= VCO;
                    timer  <= '0;
                    vco_en <= 1'b1;
                    pre    <= PRESET_MID;
                end

                VCO, RESTART: if (timer == 12'(state == VCO ? VCO_CYCLES - 1 : PRESET_CYCLES - 1)) begin
                    state        <= SEARCH;
                    search_start <= 1'b1;
                end

                SEARCH: begin
                    timer <= '0;
                    if (frac_changed) begin
                        search_start <= 1'b1;
                    end else if (search_done && !search_start) begin
                        state  <= RELEASE;
                        pre    <= 2'd0;
                        pfd_on <= 1'b1;
                    end
                end

                RELEASE: begin
                    state <= WAIT;
                    timer <= '0;
                end

                WAIT: begin
                    if (frac_changed && !in_window) begin
                        state <= RESTART;
                        timer <= '0;
                        pfd_on <= 1'b0;
                        pre    <= PRESET_MID;
                    end else if (lock) begin
                        state    <= LOCKED;
                        locked   <= 1'b1;
                        lol      <= 1'b0;
                        fails    <= '0;
                        starting <= 1'b0;
                    end else if (timer == 12'(LOCK_TIMEOUT - 1)) begin
                        timer  <= '0;
                        pfd_on <= 1'b0;
                        pre    <= PRESET_MID;
                        if (fails == 2'(ATTEMPTS - 1)) begin
                            state     <= FAIL;
                            lock_fail <= 1'b1;
                        end else begin
                            state <= RESTART;
                            fails <= fails + 2'd1;
                        end
                    end
                end

                LOCKED: begin
                    if (moved) begin
                        locked <= 1'b0;
                        lol    <= 1'b1;
                        if (relock) begin
                            state  <= RESTART;
                            timer  <= '0;
                            pfd_on <= 1'b0;
                            pre    <= PRESET_MID;
                        end else begin
                            state <= LOST;
                        end
                    end else if (frac_changed && !in_window) begin
                        state  <= RESTART;
                        timer  <= '0;
                        locked <= 1'b0;
                        pfd_on <= 1'b0;
                        pre    <= PRESET_MID;
                    end
                end

                LOST: begin
                    if (relock || (frac_changed && !in_window)) begin
                        state  <= RESTART;
                        timer  <= '0;
                        pfd_on <= 1'b0;
                        pre    <= PRESET_MID;
                    end else if (lock) begin
                        state  <= LOCKED;
                        locked <= 1'b1;
                        lol    <= 1'b0;
                    end
                end

                FAIL: timer <= '0;

                default: state <= OFF;
            endcase

            if (!en) begin
                state   <= OFF;
                timer   <= '0;
                bias_en <= 1'b0;
                vco_en  <= 1'b0;
                pfd_on  <= 1'b0;
                pre     <= 2'd0;
                locked  <= 1'b0;
            end
        end
    end

    // the PFD starts half a cycle after the preset lets go
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            pfd_en <= 1'b0;
        else
            pfd_en <= pfd_on;
    end

endmodule
