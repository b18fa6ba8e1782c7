// Word crossing by a toggled request and its acknowledge.
//
// The sender copies its input into a holding register and toggles req; the receiver sees the
// synchronised toggle, takes the held word (stable by then) and returns the toggle as ack.
// A new word goes only after the ack is back, and the latest input wins: the sender compares
// its input with the word last sent, so a burst of writes costs one transfer at the end.

`timescale 1ps / 1fs

module handshake #(
    parameter int WIDTH = 16,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] src_data,

    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_data,
    output logic             dst_new      // one dst_clk cycle with each word taken
);

    logic [WIDTH-1:0] held;
    logic req, ack, req_dst, ack_src, req_seen;

    // sender
    sync req_ack_sync (.clk(src_clk), .rst_n(src_rst_n), .d(ack), .q(ack_src));

    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n) begin
            held <= RESET;
            req  <= 1'b0;
        end else if (req == ack_src && src_data != held) begin
            held <= src_data;
            req  <= ~req;
        end
    end

    // receiver
    sync req_sync (.clk(dst_clk), .rst_n(dst_rst_n), .d(req), .q(req_dst));

    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) begin
            dst_data <= RESET;
            req_seen <= 1'b0;
            dst_new  <= 1'b0;
        end else begin
            dst_new <= 1'b0;
            if (req_dst != req_seen) begin
                dst_data <= held;
                req_seen <= req_dst;
                dst_new  <= 1'b1;
            end
        end
    end

    assign ack = req_seen;

endmodule
