// Pump code from the band and the search's final count
module labon_icp_table (
  input  logic [2:0] band,
  input  logic [6:0] count,
  output logic [2:0] icp
);

  // count bin: count - 32 clamped to -4..+3, offset by 4
  logic [2:0] bin;

  always_comb begin
    if (count <= 7'd28)
      bin = 3'd0;
    else if (count >= 7'd35)
      bin = 3'd7;
    else
      bin = 3'(count - 7'd28);
  end

  // Every entry holds code 3 until the loop model's runs give the table. Each row lists bins
  // 7 (count 35 and above) down to 0 (count 28 and below).
  logic [7:0][2:0] row;

  always_comb begin
    case (band)
      3'd0:    row = {3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3};
      3'd1:    row = {3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3};
      3'd2:    row = {3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3};
      3'd3:    row = {3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3};
      3'd4:    row = {3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3};
      3'd5:    row = {3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3};
      3'd6:    row = {3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3};
      default: row = {3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3};
    endcase
    icp = row[bin];
  end

endmodule
