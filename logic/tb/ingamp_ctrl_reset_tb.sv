// Reset test of ingamp_ctrl: unknown output bits after reset, before any frame
`timescale 1ns / 1ps

module ingamp_ctrl_reset_tb;

    logic clk = 1'b0;
    logic rst_n;
    logic cs_n = 1'b1;
    logic sdi = 1'bx;
    logic mode;
    logic [3:0] trim;
    logic [4:0] offset;
    logic [9:0] unknown = '0;

    ingamp_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .cs_n(cs_n), .sdi(sdi),
        .mode(mode), .trim(trim), .offset(offset)
    );

    // A bit counts once, whether it is unknown in reset, after release or after idle clocks.
    task automatic sample;
        logic [9:0] outputs;
        outputs = {mode, trim, offset};
        for (int index = 0; index < 10; index++) begin
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                unknown[index] = 1'b1;
            end
        end
    endtask

    // rst_n starts unknown, so that its fall is an edge
    initial begin
        rst_n = 1'b0;
        #100 sample;
        rst_n = 1'b1;
        #100 sample;

        // clk edges with cs_n high carry no frame
        repeat (4) begin
            #50 clk = 1'b1;
            #50 clk = 1'b0;
        end
        #100 sample;

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
