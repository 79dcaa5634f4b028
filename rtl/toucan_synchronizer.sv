module toucan_synchronizer #(
  parameter int WIDTH = 1
) (
  input  logic             clock,
  input  logic             reset_b,
  input  logic [WIDTH-1:0] in,
  output logic [WIDTH-1:0] out
);

  logic [WIDTH-1:0] first;

  always_ff @(posedge clock or negedge reset_b) begin
    if (!reset_b) begin
      first <= '0;
      out   <= '0;
    end else begin
      first <= in;
      out   <= first;
    end
  end

endmodule
