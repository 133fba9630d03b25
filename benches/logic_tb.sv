`timescale 1ns / 1ps

module logic_tb;

    localparam real HALF_PERIOD = 10.0;
    localparam logic [24:0] RESET_WORD = 25'h000001f;

    logic rst_n;
    logic sclk = 1'b0;
    logic cs_n = 1'b1;
    logic sdi = 1'b0;

    logic [4:0] att;
    logic [2:0] cc;
    logic [4:0] cb;
    logic [1:0] quad;
    logic [4:0] fine;
    logic [2:0] shift;
    logic       shift_dn;
    logic       en;

    logic [24:0] expected = RESET_WORD;

    real tx = 0.0;
    real rx, gain, phase_deg, centre_hz, halfwidth_hz;
    real rx_ref, gain_ref, phase_ref, centre_ref, halfwidth_ref;

    int failures = 0;
    int checks = 0;
    int writes = 0;
    string constants;

    canceller_ctrl dut (
        .rst_n(rst_n), .sclk(sclk), .cs_n(cs_n), .sdi(sdi),
        .att(att), .cc(cc), .cb(cb), .quad(quad), .fine(fine),
        .shift(shift), .shift_dn(shift_dn), .en(en));

    // only the code-driven outputs are read, so the model's time step is made coarse to keep
    // the run short
    localparam int STEPS = 4;

    // channel driven by the register block
    canceller #(.STEPS(STEPS)) channel (
        .tx(tx), .att(att), .cc(cc), .cb(cb), .quad(quad), .fine(fine),
        .shift(shift), .shift_dn(shift_dn), .en(en),
        .rx(rx), .gain(gain), .phase_deg(phase_deg),
        .centre_hz(centre_hz), .halfwidth_hz(halfwidth_hz));

    // reference driven directly with the word that should be loaded
    canceller #(.STEPS(STEPS)) reference (
        .tx(tx),
        .att(expected[4:0]), .cc(expected[7:5]), .cb(expected[12:8]),
        .quad(expected[14:13]), .fine(expected[19:15]), .shift(expected[22:20]),
        .shift_dn(expected[23]), .en(expected[24]),
        .rx(rx_ref), .gain(gain_ref), .phase_deg(phase_ref),
        .centre_hz(centre_ref), .halfwidth_hz(halfwidth_ref));

    function automatic logic [24:0] pack(input logic en_bit, input logic dn,
                                         input logic [2:0] shift_code, input logic [4:0] fine_code,
                                         input logic [1:0] quad_code, input logic [4:0] cb_code,
                                         input logic [2:0] cc_code, input logic [4:0] att_code);
        return {en_bit, dn, shift_code, fine_code, quad_code, cb_code, cc_code, att_code};
    endfunction

    function automatic bit same(input real a, input real b);
        real scale;
        if (a != a && b != b) return 1'b1;
        scale = (b < 0.0 ? -b : b) > 1.0 ? (b < 0.0 ? -b : b) : 1.0;
        return (a - b) <= 1e-9 * scale && (b - a) <= 1e-9 * scale;
    endfunction

    function automatic real wrap(input real degrees);
        while (degrees > 180.0) degrees -= 360.0;
        while (degrees <= -180.0) degrees += 360.0;
        return degrees;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 30) $display("FAIL at %0t: %s", $realtime, what);
    endtask

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) fail(what);
    endtask

    // codes and model against the expected word
    task automatic check_state(input string when);
        logic [24:0] codes;
        codes = {en, shift_dn, shift, fine, quad, cb, cc, att};
        check(codes === expected,
              $sformatf("%s: codes %h, expected %h", when, codes, expected));
        check(same(gain, gain_ref),
              $sformatf("%s: gain %g, expected %g", when, gain, gain_ref));
        check(same(phase_deg, phase_ref),
              $sformatf("%s: phase %g deg, expected %g", when, phase_deg, phase_ref));
        check(same(centre_hz, centre_ref) && same(halfwidth_hz, halfwidth_ref),
              $sformatf("%s: centre %g Hz and halfwidth %g Hz, expected %g and %g",
                        when, centre_hz, halfwidth_hz, centre_ref, halfwidth_ref));
    endtask

    // one write, mode 0: sdi changes on the falling edge, msb first
    task automatic write(input logic [24:0] word);
        real gain_before, phase_before;
        string label;
        writes++;
        label = $sformatf("write %0d (%h)", writes, word);
        gain_before = gain;
        phase_before = phase_deg;

        cs_n = 1'b0;
        #1;
        check_state({label, ", cs_n low"});
        for (int bit_index = 24; bit_index >= 0; bit_index--) begin
            sdi = word[bit_index];
            #(HALF_PERIOD - 1) sclk = 1'b1;
            #1;
            check_state($sformatf("%s, rising edge %0d", label, 24 - bit_index));
            check(same(gain, gain_before) && same(phase_deg, phase_before),
                  $sformatf("%s, rising edge %0d: gain or phase moved", label, 24 - bit_index));
            #(HALF_PERIOD - 1) sclk = 1'b0;
            #1;
            check_state($sformatf("%s, falling edge %0d", label, 24 - bit_index));
            check(same(gain, gain_before) && same(phase_deg, phase_before),
                  $sformatf("%s, falling edge %0d: gain or phase moved", label, 24 - bit_index));
        end
        #(HALF_PERIOD - 1) cs_n = 1'b1;
        expected = word;
        #1;
        check_state({label, ", after cs_n rose"});
        #(2 * HALF_PERIOD - 1);
    endtask

    initial begin
        logic [24:0] base;
        real previous_gain, previous_phase, step;
        real steps[4];

        // a run without its constants proves nothing
        if (!$value$plusargs("constants=%s", constants)) $fatal(1, "no +constants=PATH given");
        if ($fopen(constants, "r") == 0) $fatal(1, "constants file %s cannot be read", constants);

        // reset word, from an unknown rst_n as at power-up
        $timeformat(-9, 0, " ns", 0);
        #1 rst_n = 1'b0;
        #(3 * HALF_PERIOD);
        check_state("in reset");
        check(gain == 0.0, $sformatf("in reset: gain %g with en low", gain));
        check(att == 5'd31 && cc == 3'd0 && en == 1'b0, "in reset: not at the largest attenuation");
        rst_n = 1'b1;
        #(3 * HALF_PERIOD);
        check_state("after reset");

        // fixed patterns
        write('1);
        check(gain > 0.0 && centre_hz > 0.0, $sformatf("all ones: gain %g, centre %g Hz", gain, centre_hz));
        write('0);
        check(gain == 0.0, $sformatf("all zeros: gain %g with en low", gain));
        write(25'h1555555);
        write(25'h0aaaaaa);
        for (int bit_index = 0; bit_index < 25; bit_index++) begin
            write(25'd1 << bit_index);
        end
        for (int bit_index = 0; bit_index < 25; bit_index++) begin
            write(~(25'd1 << bit_index));
        end

        // one field at a time from a mid-range word
        base = pack(1'b1, 1'b0, 3'd3, 5'd16, 2'd1, 5'd15, 3'd4, 5'd12);
        write(base);
        write({base[24], 1'b1, base[22:0]});
        write({base[24:23], 3'd6, base[19:0]});
        write({base[24:20], 5'd2, base[14:0]});
        write({base[24:15], 2'd3, base[12:0]});
        write({base[24:13], 5'd30, base[7:0]});
        write({base[24:8], 3'd1, base[4:0]});
        write({base[24:5], 5'd0});
        write(base);

        // larger att, less gain
        write({base[24:5], 5'd0});
        previous_gain = gain;
        for (int code = 1; code < 32; code++) begin
            write({base[24:5], 5'(code)});
            check(gain < previous_gain,
                  $sformatf("att %0d: gain %g, not below %g at att %0d", code, gain, previous_gain, code - 1));
            previous_gain = gain;
        end

        // one quad step, about 90 degrees, the same way each time
        write({base[24:15], 2'd0, base[12:0]});
        previous_phase = phase_deg;
        for (int code = 1; code <= 4; code++) begin
            write({base[24:15], 2'(code), base[12:0]});
            step = wrap(phase_deg - previous_phase);
            steps[code - 1] = step;
            check((step < 0.0 ? -step : step) > 80.0 && (step < 0.0 ? -step : step) < 100.0,
                  $sformatf("quad %0d to %0d: phase moved %g deg", code - 1, code % 4, step));
            previous_phase = phase_deg;
        end
        check((steps[0] > 0.0) == (steps[1] > 0.0) && (steps[1] > 0.0) == (steps[2] > 0.0)
              && (steps[2] > 0.0) == (steps[3] > 0.0),
              $sformatf("quad steps of %g, %g, %g and %g deg do not turn one way",
                        steps[0], steps[1], steps[2], steps[3]));

        // en low, no gain
        write({1'b0, base[23:0]});
        check(gain == 0.0, $sformatf("en low: gain %g", gain));
        write(base);
        check(gain > 0.0, $sformatf("en high again: gain %g", gain));

        // sclk with cs_n high shifts nothing, so a bare cs_n pulse reloads the same word
        for (int edge_count = 0; edge_count < 8; edge_count++) begin
            sdi = edge_count[0];
            #(HALF_PERIOD) sclk = 1'b1;
            #(HALF_PERIOD) sclk = 1'b0;
        end
        check_state("sclk with cs_n high");
        cs_n = 1'b0;
        #(2 * HALF_PERIOD) cs_n = 1'b1;
        #1;
        check_state("cs_n pulse without sclk");

        // reset in the middle of a write
        cs_n = 1'b0;
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            sdi = 1'b1;
            #(HALF_PERIOD) sclk = 1'b1;
            #(HALF_PERIOD) sclk = 1'b0;
        end
        rst_n = 1'b0;
        expected = RESET_WORD;
        #1;
        check_state("reset during a write");
        cs_n = 1'b1;
        #(HALF_PERIOD) rst_n = 1'b1;
        #(HALF_PERIOD);
        check_state("cs_n rose in reset");

        $display("%0d writes, %0d checks", writes, checks);
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
