// Register block

module reg_block #(
    parameter int LANES = 16,
    parameter int VIEW  = 9
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic [7:0]               addr,
    input  logic [15:0]              wdata,
    input  logic                     write,
    output logic [15:0]              rdata,

    // control
    output logic                     retrain,
    output logic                     prbs_test,
    output logic                     pattern31,
    output logic                     clear_errors,
    output logic [7:0]               gain,

    // status
    input  logic [3:0]               state,
    input  logic                     trained,
    input  logic                     mission,
    input  logic                     train_error,
    input  logic [7:0]               timeouts,
    input  logic                     recount_late,
    input  logic [LANES-1:0]         cal_limit,
    input  logic [LANES-1:0]         no_window,
    input  logic [LANES-1:0]         lane_fail,
    input  logic [15:0]              train_clocks,
    input  logic [16*VIEW*LANES-1:0] lane_view
);

    localparam logic [15:0] ID = 16'h5301;

    logic [3:0]  lane_select;
    logic [15:0] view [0:VIEW-1];

    // lane view as an array of registers
    logic [15:0] lane_words [0:LANES-1][0:VIEW-1];

    genvar l, v;
    generate
        for (l = 0; l < LANES; l++) begin : lanes
            for (v = 0; v < VIEW; v++) begin : words
                assign lane_words[l][v] = lane_view[16*(VIEW*l + v) +: 16];
            end
        end
        for (v = 0; v < VIEW; v++) begin : selected
            assign view[v] = lane_words[lane_select][v];
        end
    endgenerate

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            retrain      <= 1'b0;
            clear_errors <= 1'b0;
            prbs_test    <= 1'b0;
            pattern31    <= 1'b0;
            gain         <= 8'd108;
            lane_select  <= '0;
        end else begin
            retrain      <= write && addr == 8'h01 && wdata[0];
            clear_errors <= write && addr == 8'h01 && wdata[3];
            if (write) begin
                case (addr)
                    8'h01: begin
                        prbs_test <= wdata[1];
                        pattern31 <= wdata[2];
                    end
                    8'h03: gain        <= wdata[7:0];
                    8'h07: lane_select <= wdata[3:0];
                    default: ;
                endcase
            end
        end
    end

    // reads
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else begin
            rdata <= '0;
            case (addr)
                8'h00: rdata <= ID;
                8'h01: rdata <= {13'd0, pattern31, prbs_test, 1'b0};
                8'h02: rdata <= {timeouts, recount_late, train_error, mission, trained, state};
                8'h03: rdata <= {8'd0, gain};
                8'h04: rdata <= 16'(cal_limit);
                8'h05: rdata <= 16'(lane_fail);
                8'h06: rdata <= train_clocks;
                8'h07: rdata <= {12'd0, lane_select};
                8'h11: rdata <= 16'(no_window);
                default:
                    for (int w = 0; w < VIEW; w++)
                        if (addr == 8'(8 + w))
                            rdata <= view[w];
            endcase
        end
    end

endmodule
