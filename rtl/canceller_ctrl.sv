module canceller_ctrl (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       cs_n,
    input  logic       sdi,
    output logic [4:0] att,
    output logic [2:0] cc,
    output logic [4:0] cb,
    output logic [1:0] quad,
    output logic [4:0] fine,
    output logic [2:0] shift,
    output logic       shift_dn,
    output logic       en
);

    // {en, shift_dn, shift, fine, quad, cb, cc, att}, sent msb first
    localparam int unsigned WIDTH = 25;
    localparam logic [WIDTH-1:0] RESET_WORD = {1'b0, 1'b0, 3'd0, 5'd0, 2'd0, 5'd0, 3'd0, 5'd31};

    logic [WIDTH-1:0] shifter;
    logic [WIDTH-1:0] shadow;

    // the shift register is reset too, so a cs_n pulse without sclk after reset reloads
    // the reset word instead of unknown codes
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shifter <= RESET_WORD;
        end else if (!cs_n) begin
            shifter <= {shifter[WIDTH-2:0], sdi};
        end
    end

    // shadow, clocked by the end of a write
    always_ff @(posedge cs_n or negedge rst_n) begin
        if (!rst_n) begin
            shadow <= RESET_WORD;
        end else begin
            shadow <= shifter;
        end
    end

    assign {en, shift_dn, shift, fine, quad, cb, cc, att} = shadow;

endmodule
