// ingamp_ctrl shifts sdi into a ten-bit frame register on every rising clk edge (mode, trim3 to
// trim0, offset4 to offset0) and counts the edges since cs_n fell. The rising edge of cs_n clocks
// the output registers, which take the frame only if exactly ten bits arrived and otherwise reload
// their own value, so the outputs never glitch. A flag held clear while cs_n is high marks the first
// edge of a frame, because clk may stop between frames.

`timescale 1ns / 1ps

module ingamp_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cs_n,
    input  logic       sdi,
    output logic       mode,
    output logic [3:0] trim,
    output logic [4:0] offset
);

    localparam int FRAME_BITS = 10;
    localparam logic [3:0] COUNT_FULL = 4'd11;

    logic [FRAME_BITS-1:0] frame;
    logic [3:0] count;
    logic started;
    logic started_clear_n;
    logic whole_frame;

    // cs_n reaches the clk domain only through this clear, so the clock tree of cs_n carries no
    // data logic and its release is timed as a recovery check on the first edge of a frame.
    assign started_clear_n = rst_n & ~cs_n;

    // frame start flag
    always_ff @(posedge clk or negedge started_clear_n) begin
        if (!started_clear_n) begin
            started <= 1'b0;
        end else begin
            started <= 1'b1;
        end
    end

    // Edges while cs_n is high shift in bits that the next frame pushes out again, and they
    // leave the count at one, so no cs_n enable is needed here.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frame <= '0;
            count <= '0;
        end else begin
            frame <= {frame[FRAME_BITS-2:0], sdi};
            if (!started) begin
                count <= 4'd1;
            end else if (count != COUNT_FULL) begin
                count <= count + 4'd1;
            end
        end
    end

    assign whole_frame = (count == FRAME_BITS);

    // output registers
    always_ff @(posedge cs_n or negedge rst_n) begin
        if (!rst_n) begin
            mode   <= 1'b0;
            trim   <= 4'd8;
            offset <= 5'd0;
        end else if (whole_frame) begin
            {mode, trim, offset} <= frame;
        end
    end

endmodule
