// Shared phase of a detune code

module phase_unit (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [7:0]        gain,
    input  logic              in_valid,
    input  logic [3:0]        in_lane,
    input  logic              in_rot,
    input  logic [5:0]        in_k,
    input  logic signed [8:0] in_num,
    input  logic [11:0]       in_recip,
    input  logic [6:0]        in_span,
    input  logic              in_flag,
    input  logic [2:0]        in_tag,
    output logic              out_valid,
    output logic [3:0]        out_lane,
    output logic              out_rot,
    output logic [5:0]        out_k,
    output logic [7:0]        out_phase,
    output logic              out_flag,
    output logic [2:0]        out_tag,
    output logic signed [7:0] out_asin,
    output logic [7:0]        out_swing,
    output logic signed [6:0] out_extra
);

    // |x| in 1/64 from the half-code offset and the side's reciprocal
    logic [6:0]  magnitude;
    logic [18:0] product;
    logic [5:0]  x64;
    logic [6:0]  span1;

    assign magnitude = in_num[8] ? 7'(-in_num) : in_num[6:0];
    assign product   = {12'd0, magnitude} * {7'd0, in_recip};

    logic       valid1, rot1, negative1, flag1;
    logic [3:0] lane1;
    logic [2:0] tag1;
    logic [5:0] k1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid1    <= 1'b0;
            lane1     <= '0;
            rot1      <= 1'b0;
            k1        <= '0;
            negative1 <= 1'b0;
            flag1     <= 1'b0;
            tag1      <= '0;
            x64       <= '0;
            span1     <= '0;
        end else begin
            valid1    <= in_valid;
            lane1     <= in_lane;
            rot1      <= in_rot;
            k1        <= in_k;
            negative1 <= in_num[8];
            flag1     <= in_flag;
            tag1      <= in_tag;
            x64       <= product[18:12] != 7'd0 ? 6'd63 : product[11:6];
            span1     <= in_span;
        end
    end

    // asin in 1/64 rad
    logic [6:0] asin64;

    always_comb begin
        case (x64)
            6'd0 : asin64 = 7'd0;  6'd1 : asin64 = 7'd1;  6'd2 : asin64 = 7'd2;  6'd3 : asin64 = 7'd3;
            6'd4 : asin64 = 7'd4;  6'd5 : asin64 = 7'd5;  6'd6 : asin64 = 7'd6;  6'd7 : asin64 = 7'd7;
            6'd8 : asin64 = 7'd8;  6'd9 : asin64 = 7'd9;  6'd10: asin64 = 7'd10;  6'd11: asin64 = 7'd11;
            6'd12: asin64 = 7'd12;  6'd13: asin64 = 7'd13;  6'd14: asin64 = 7'd14;  6'd15: asin64 = 7'd15;
            6'd16: asin64 = 7'd16;  6'd17: asin64 = 7'd17;  6'd18: asin64 = 7'd18;  6'd19: asin64 = 7'd19;
            6'd20: asin64 = 7'd20;  6'd21: asin64 = 7'd21;  6'd22: asin64 = 7'd22;  6'd23: asin64 = 7'd24;
            6'd24: asin64 = 7'd25;  6'd25: asin64 = 7'd26;  6'd26: asin64 = 7'd27;  6'd27: asin64 = 7'd28;
            6'd28: asin64 = 7'd29;  6'd29: asin64 = 7'd30;  6'd30: asin64 = 7'd31;  6'd31: asin64 = 7'd32;
            6'd32: asin64 = 7'd34;  6'd33: asin64 = 7'd35;  6'd34: asin64 = 7'd36;  6'd35: asin64 = 7'd37;
            6'd36: asin64 = 7'd38;  6'd37: asin64 = 7'd39;  6'd38: asin64 = 7'd41;  6'd39: asin64 = 7'd42;
            6'd40: asin64 = 7'd43;  6'd41: asin64 = 7'd44;  6'd42: asin64 = 7'd46;  6'd43: asin64 = 7'd47;
            6'd44: asin64 = 7'd49;  6'd45: asin64 = 7'd50;  6'd46: asin64 = 7'd51;  6'd47: asin64 = 7'd53;
            6'd48: asin64 = 7'd54;  6'd49: asin64 = 7'd56;  6'd50: asin64 = 7'd57;  6'd51: asin64 = 7'd59;
            6'd52: asin64 = 7'd61;  6'd53: asin64 = 7'd62;  6'd54: asin64 = 7'd64;  6'd55: asin64 = 7'd66;
            6'd56: asin64 = 7'd68;  6'd57: asin64 = 7'd70;  6'd58: asin64 = 7'd73;  6'd59: asin64 = 7'd75;
            6'd60: asin64 = 7'd78;  6'd61: asin64 = 7'd81;  6'd62: asin64 = 7'd84;  6'd63: asin64 = 7'd89;
            default: asin64 = 7'd0;
        endcase
    end

    // phase in 1/256 UI, gain in UI per rad with eight fraction bits
    logic [14:0] scaled;
    logic [7:0]  swing;
    logic [7:0]  signed_swing;

    assign scaled       = {8'd0, asin64} * {7'd0, gain};
    assign swing        = scaled[13:6];
    assign signed_swing = negative1 ? -swing : swing;

    // Rot 1 samples one uninjected stage, 0.5 f_inj/f_free UI, after rot 0. Beyond half a UI that is
    // half of x times the lock span, in 1/256 UI with the span in counts of a 128-word window. The
    // phase rises with the code while the sampling instant falls, so the extra offset takes the
    // sign of the code's side.
    logic [12:0] extra_product;
    logic [5:0]  extra;
    logic signed [6:0] signed_extra;

    assign extra_product = {7'd0, x64} * {6'd0, span1};
    assign extra         = extra_product[12:7];
    assign signed_extra  = negative1 ? -$signed({1'b0, extra}) : $signed({1'b0, extra});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            out_valid <= 1'b0;
            out_lane  <= '0;
            out_rot   <= 1'b0;
            out_k     <= '0;
            out_phase <= '0;
            out_flag  <= 1'b0;
            out_tag   <= '0;
            out_asin  <= '0;
            out_swing <= '0;
            out_extra <= '0;
        end else begin
            out_valid <= valid1;
            out_lane  <= lane1;
            out_rot   <= rot1;
            out_k     <= k1;
            out_flag  <= flag1;
            out_tag   <= tag1;
            out_asin  <= negative1 ? -$signed({1'b0, asin64}) : $signed({1'b0, asin64});
            out_swing <= signed_swing;
            out_extra <= signed_extra;
            out_phase <= signed_swing + (rot1 ? 8'd128 + {signed_extra[6], signed_extra} : 8'd0);
        end
    end

endmodule
