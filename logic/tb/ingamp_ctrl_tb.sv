// Self-checking testbench of ingamp_ctrl driving the real-number model
`timescale 1ns / 1ps

module ingamp_ctrl_tb;

    localparam real HALF_PERIOD = 50.0;
    localparam int RESET_STATE = {1'b0, 4'd8, 5'd0};

    logic clk = 1'b0;
    logic rst_n;
    logic cs_n = 1'b1;
    logic sdi = 1'bx;
    logic mode;
    logic [3:0] trim;
    logic [4:0] offset;
    real vout;

    int checks = 0;
    int failures = 0;
    logic [9:0] expected = RESET_STATE;
    realtime last_cs_rise = -1.0;

    real gain_db [0:1][0:15];
    real fc_hz [0:1][0:15];
    real offset_v [-16:15];

    // Frame lengths that must change nothing. 26 bits would look whole to a counter that wraps at 16.
    int lengths [6] = '{0, 1, 9, 11, 20, 26};

    ingamp_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .cs_n(cs_n), .sdi(sdi),
        .mode(mode), .trim(trim), .offset(offset)
    );

    ingamp_model dut (
        .vin(0.0), .mode(mode), .trim(trim), .offset(offset), .vout(vout)
    );

    // check helpers
    function automatic void check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %t: %s", $time, message);
        end
    endfunction

    function automatic string state_text(input logic [9:0] state);
        return $sformatf("mode %b trim %0d offset %0d", state[9], state[8:5], $signed(state[4:0]));
    endfunction

    task automatic check_outputs(input string step);
        check({mode, trim, offset} === expected,
              $sformatf("%s: outputs %s, expected %s", step,
                        state_text({mode, trim, offset}), state_text(expected)));
    endtask

    // The outputs may move only at a rising edge of cs_n or while rst_n is low.
    always @(mode, trim, offset) begin
        if (rst_n === 1'b1 && $realtime != last_cs_rise) begin
            check(1'b0, $sformatf("outputs moved to %s away from a cs_n edge",
                                  state_text({mode, trim, offset})));
        end
    end

    always @(posedge cs_n) last_cs_rise = $realtime;

    // serial frames, clk idle low and sdi changed on the falling edge
    task automatic send(input logic [31:0] bits, input int length);
        cs_n = 1'b0;
        for (int index = length - 1; index >= 0; index--) begin
            sdi = bits[index];
            #(HALF_PERIOD) clk = 1'b1;
            #(HALF_PERIOD) clk = 1'b0;
            if (index == length / 2) begin
                check_outputs($sformatf("%0d-bit frame, halfway", length));
            end
        end
        #(HALF_PERIOD) cs_n = 1'b1;
        sdi = 1'bx;
        if (length == 10) begin
            expected = bits[9:0];
        end
        #1 check_outputs($sformatf("%0d-bit frame %b", length, bits[9:0]));
    endtask

    // gaps between frames: half a period, clk stopped for 2 us, or clk running with cs_n high
    task automatic pause(input int style);
        case (style)
            0: #(HALF_PERIOD);
            1: #2000;
            default: begin
                repeat (3) begin
                    sdi = $urandom;
                    #(HALF_PERIOD) clk = 1'b1;
                    #(HALF_PERIOD) clk = 1'b0;
                end
                sdi = 1'bx;
                #(HALF_PERIOD);
            end
        endcase
    endtask

    task automatic reset_pulse(input string step);
        #10 rst_n = 1'b0;
        expected = RESET_STATE;
        #10 check_outputs($sformatf("%s, rst_n low", step));
        #10 rst_n = 1'b1;
    endtask

    // The model takes its inputs once per time step (1 us by default), so it is read 10 us
    // after the frame.
    task automatic read_model(input logic frame_mode, input logic [3:0] code,
                              input logic [4:0] offset_code);
        send({frame_mode, code, offset_code}, 10);
        #10000;
        gain_db[frame_mode][code] = dut.gain_db;
        fc_hz[frame_mode][code] = dut.fc_hz;
        offset_v[$signed(offset_code)] = dut.input_offset_v;
    endtask

    initial begin
        #20000000 $fatal(1, "testbench timed out");
    end

    initial begin
        logic [9:0] previous;

        // power-up reset
        $timeformat(-9, 0, " ns", 0);
        rst_n = 1'b0;
        #100 check_outputs("rst_n low at power-up");
        rst_n = 1'b1;
        #10000 check_outputs("after reset, before any frame");
        check(dut.gain_db > 30.0 && dut.gain_db < 38.0,
              $sformatf("model gain after reset %.2f dB, expected EMG near 34 dB", dut.gain_db));

        // every frame value, three kinds of gap, short and long frames between
        for (int code = 0; code < 1024; code++) begin
            send(code, 10);
            pause(code % 3);
            if (code % 16 == 5) begin
                previous = expected;
                foreach (lengths[index]) begin
                    send({22'h2aaaaa, ~previous}, lengths[index]);
                    pause(index % 3);
                end
                check(expected === previous, "short or long frames changed the expected state");
            end
        end

        // back-to-back whole frames
        send(10'b1_0101_10101, 10);
        send(10'b0_1010_01010, 10);
        send(10'b1_1111_10000, 10);

        // reset in the middle of a frame, clk low and clk high
        cs_n = 1'b0;
        for (int index = 0; index < 5; index++) begin
            sdi = index[0];
            #(HALF_PERIOD) clk = 1'b1;
            #(HALF_PERIOD) clk = 1'b0;
        end
        reset_pulse("reset with clk low in a frame");
        cs_n = 1'b1;
        sdi = 1'bx;
        #1 check_outputs("cs_n high after a reset in a frame");
        pause(1);

        send(10'b1_0011_01111, 10);
        cs_n = 1'b0;
        for (int index = 0; index < 4; index++) begin
            sdi = 1'b1;
            #(HALF_PERIOD) clk = 1'b1;
            #(HALF_PERIOD) clk = 1'b0;
        end
        sdi = 1'b0;
        #(HALF_PERIOD) clk = 1'b1;
        reset_pulse("reset with clk high in a frame");
        #(HALF_PERIOD) clk = 1'b0;
        for (int index = 0; index < 5; index++) begin
            sdi = 1'b1;
            #(HALF_PERIOD) clk = 1'b1;
            #(HALF_PERIOD) clk = 1'b0;
        end
        #(HALF_PERIOD) cs_n = 1'b1;
        sdi = 1'bx;
        #1 check_outputs("five bits after a reset in a frame");
        pause(2);

        // after a reset in a frame, the count restarts at the first clk edge
        send(10'b1_0110_11000, 10);
        cs_n = 1'b0;
        sdi = 1'b1;
        #(HALF_PERIOD) clk = 1'b1;
        #(HALF_PERIOD) clk = 1'b0;
        reset_pulse("reset after one bit");
        send(10'b0_1101_00111, 10);
        pause(1);

        // reset with clk stopped between frames
        send(10'b1_0001_10001, 10);
        pause(1);
        reset_pulse("reset between frames");
        pause(1);
        send(10'b1_1001_00001, 10);

        // mode, band edge and offset seen by the model
        for (int frame_mode = 0; frame_mode < 2; frame_mode++) begin
            for (int code = 0; code < 16; code++) begin
                read_model(frame_mode, code, 5'd0);
            end
        end
        for (int code = -16; code < 16; code++) begin
            read_model(1'b1, 4'd8, code[4:0]);
        end

        check(gain_db[0][8] > 30.0 && gain_db[0][8] < 38.0,
              $sformatf("EMG gain %.2f dB, expected near 34 dB", gain_db[0][8]));
        check(gain_db[1][8] - gain_db[0][8] > 12.0 && gain_db[1][8] - gain_db[0][8] < 22.0,
              $sformatf("EOG gain %.2f dB over EMG %.2f dB, expected about 17 dB more",
                        gain_db[1][8], gain_db[0][8]));
        check(fc_hz[0][8] > 1500.0 && fc_hz[0][8] < 2500.0,
              $sformatf("EMG band edge %.1f Hz at code 8, expected near 2 kHz", fc_hz[0][8]));
        check(fc_hz[1][8] > 12.0 && fc_hz[1][8] < 30.0,
              $sformatf("EOG band edge %.2f Hz at code 8, expected near 20 Hz", fc_hz[1][8]));
        for (int frame_mode = 0; frame_mode < 2; frame_mode++) begin
            for (int code = 1; code < 16; code++) begin
                check(fc_hz[frame_mode][code] > 1.005 * fc_hz[frame_mode][code - 1]
                      && fc_hz[frame_mode][code] < 1.08 * fc_hz[frame_mode][code - 1],
                      $sformatf("mode %0d band edge %.3g Hz at code %0d after %.3g Hz at code %0d, expected 0.5 to 8%% higher",
                                frame_mode, fc_hz[frame_mode][code], code,
                                fc_hz[frame_mode][code - 1], code - 1));
            end
            check(fc_hz[frame_mode][15] > 1.2 * fc_hz[frame_mode][0]
                  && fc_hz[frame_mode][15] < 1.8 * fc_hz[frame_mode][0],
                  $sformatf("mode %0d band edge %.3g Hz at code 15 against %.3g Hz at code 0, expected 1.2 to 1.8 times",
                            frame_mode, fc_hz[frame_mode][15], fc_hz[frame_mode][0]));
        end

        // offset code as two's complement, a signed multiple of one step
        check(offset_v[0] == 0.0, $sformatf("input offset %g V at offset code 0", offset_v[0]));
        check(offset_v[1] != 0.0, "no input offset at offset code 1");
        for (int code = -16; code < 16; code++) begin
            if (offset_v[1] != 0.0) begin
                check(offset_v[code] / offset_v[1] > code - 0.01 && offset_v[code] / offset_v[1] < code + 0.01,
                      $sformatf("input offset %g V at offset code %0d, %g V at code 1",
                                offset_v[code], code, offset_v[1]));
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
