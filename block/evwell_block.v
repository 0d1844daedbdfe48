// Buffer and inverter lanes that place and route every evwell 0.1 row cell.
module evwell_block (
    input  wire [7:0] data_in,
    output wire [7:0] north,
    output wire [7:0] east,
    output wire [7:0] south,
    output wire [7:0] west,
    output wire [1:0] tied
);

  genvar lane;
  generate
    for (lane = 0; lane < 8; lane = lane + 1) begin : lanes
      wire [5:0] stage;
      wire [3:0] branch;

      // FIVE-STAGE CHAIN
      ev_inv_1 chain_0 (.A(data_in[lane]), .Y(stage[0]));
      ev_buf_2 chain_1 (.A(stage[0]), .X(stage[1]));
      ev_inv_1 chain_2 (.A(stage[1]), .Y(stage[2]));
      ev_buf_2 chain_3 (.A(stage[2]), .X(stage[3]));
      ev_inv_1 chain_4 (.A(stage[3]), .Y(stage[4]));

      // ev_inv_4 drives one branch towards each side of the block
      ev_inv_4 spread (.A(stage[4]), .Y(stage[5]));

      // ONE BRANCH A SIDE
      ev_inv_1 branch_north (.A(stage[5]), .Y(branch[0]));
      ev_inv_1 branch_east  (.A(stage[5]), .Y(branch[1]));
      ev_inv_1 branch_south (.A(stage[5]), .Y(branch[2]));
      ev_inv_1 branch_west  (.A(stage[5]), .Y(branch[3]));
      ev_buf_2 pad_north (.A(branch[0]), .X(north[lane]));
      ev_buf_2 pad_east  (.A(branch[1]), .X(east[lane]));
      ev_buf_2 pad_south (.A(branch[2]), .X(south[lane]));
      ev_buf_2 pad_west  (.A(branch[3]), .X(west[lane]));
    end
  endgenerate

  // CONSTANT INPUTS, tied by synthesis
  ev_inv_1 tied_low_input  (.A(1'b0), .Y(tied[0]));
  ev_buf_2 tied_high_input (.A(1'b1), .X(tied[1]));

endmodule
