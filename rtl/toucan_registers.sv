import toucan_pkg::*;

module toucan_registers (
  input  logic       clock,
  input  logic       reset_b,
  input  logic       request,
  input  logic       write,
  input  logic [1:0] address,
  input  logic [7:0] write_data,
  input  logic [7:0] status,
  output logic       acknowledge,
  output logic [7:0] read_data,
  output mode_t      mode,
  output logic       band_override,
  output logic [1:0] band,
  output logic       restart
);

  logic access;

  // request is already synchronised, and address and data are held by the host
  assign access = request && !acknowledge;

  always_ff @(posedge clock or negedge reset_b) begin
    if (!reset_b) begin
      acknowledge   <= 1'b0;
      read_data     <= '0;
      mode          <= MODE_TIMES_TWO;
      band_override <= 1'b0;
      band          <= 2'd0;
      restart       <= 1'b0;
    end else begin
      restart <= 1'b0;

      if (access) begin
        acknowledge <= 1'b1;
        if (write) begin
          case (address)
            2'd0: mode <= mode_t'(write_data[1:0]);
            2'd1: begin
              band_override <= write_data[2];
              band          <= write_data[1:0];
            end
            2'd3: restart <= write_data[0];
            default: ;
          endcase
        end
        case (address)
          2'd0: read_data <= {6'd0, mode};
          2'd1: read_data <= {5'd0, band_override, band};
          2'd2: read_data <= status;
          default: read_data <= '0;
        endcase
      end else if (!request) begin
        acknowledge <= 1'b0;
      end
    end
  end

endmodule
