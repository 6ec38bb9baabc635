module nutclk_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic reset_n
);

  logic meta;

  // asserted at once, released on the second clock edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      meta <= 1'b1;
      reset_n <= meta;
    end

endmodule
