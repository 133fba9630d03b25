`timescale 1ns / 1ps

module logic_reset_tb;

    logic rst_n;
    logic sclk;
    logic cs_n;
    logic sdi;

    logic [4:0] att;
    logic [2:0] cc;
    logic [4:0] cb;
    logic [1:0] quad;
    logic [4:0] fine;
    logic [2:0] shift;
    logic       shift_dn;
    logic       en;

    int unknowns = 0;

    canceller_ctrl dut (
        .rst_n(rst_n), .sclk(sclk), .cs_n(cs_n), .sdi(sdi),
        .att(att), .cc(cc), .cb(cb), .quad(quad), .fine(fine),
        .shift(shift), .shift_dn(shift_dn), .en(en));

    task automatic count(input string when);
        logic [24:0] outputs;
        int found;
        outputs = {en, shift_dn, shift, fine, quad, cb, cc, att};
        found = 0;
        for (int i = 0; i < 25; i++) begin
            if ($isunknown(outputs[i])) found++;
        end
        if (found > 0) $display("%s: %0d unknown output bits (%b)", when, found, outputs);
        unknowns += found;
    endtask

    initial begin
        // every input unknown as at power-up, then reset asserted
        #5 rst_n = 1'b0;
        #5 count("reset asserted, other inputs unknown");

        // port idle, still in reset
        sclk = 1'b0;
        cs_n = 1'b1;
        sdi = 1'b0;
        #10 count("reset asserted, port idle");

        // released
        rst_n = 1'b1;
        #10 count("reset released");
        repeat (4) begin
            #10 sclk = 1'b1;
            #10 sclk = 1'b0;
        end
        count("sclk with cs_n high");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
