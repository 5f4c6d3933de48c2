// Row test block: chains of sr16 cells over several rows

module rowtest #(
  parameter WIDTH = 8,
  parameter DEPTH = 8
) (
  input  wire [WIDTH-1:0] a,
  output wire [WIDTH-1:0] y,
  output wire [WIDTH-2:0] both,
  output wire [WIDTH-2:0] sum,
  output wire [WIDTH-2:0] carry,
  output wire             one,
  output wire             zero
);

  // One inverter chain per bit
  genvar bit_index, stage;
  generate
    for (bit_index = 0; bit_index < WIDTH; bit_index = bit_index + 1) begin : chain
      wire [DEPTH:0] node;
      assign node[0] = a[bit_index];
      for (stage = 0; stage < DEPTH; stage = stage + 1) begin : inverter
        sr16_inv_2 cell (.A(node[stage]), .Y(node[stage + 1]));
      end
      assign y[bit_index] = node[DEPTH];
    end
  endgenerate

  // Neighbouring inputs ANDed
  genvar pair;
  generate
    for (pair = 0; pair < WIDTH - 1; pair = pair + 1) begin : conjunction
      sr16_and2_1 cell (.A(a[pair]), .B(a[pair + 1]), .X(both[pair]));
    end
  endgenerate

  // Neighbouring inputs added
  generate
    for (pair = 0; pair < WIDTH - 1; pair = pair + 1) begin : addition
      sr16_ha_1 cell (.A(a[pair]), .B(a[pair + 1]), .SUM(sum[pair]), .COUT(carry[pair]));
    end
  endgenerate

  // Constants, which synthesis maps to sr16_tie_1
  assign one = 1'b1;
  assign zero = 1'b0;

endmodule
