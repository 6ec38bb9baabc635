module nutclk_count
  import nutclk_pkg::*;
(
  input  logic                   div_out,
  input  logic                   reset_n,
  input  logic                   gate,
  input  logic [2:0]             ref_gray,
  input  logic                   watch,
  output logic [COUNT_WIDTH-1:0] count,
  output logic                   done_toggle,
  output logic                   ref_missing
);

  logic                                    gate_synced;
  logic                                    gate_last;
  logic [2:0]                              gray_synced;
  logic [2:0]                              gray_last;
  logic                                    watch_synced;
  logic [$clog2(WATCHDOG_PERIODS)-1:0]     idle;

  nutclk_sync #(.WIDTH(1)) gate_sync (.clk(div_out), .reset_n(reset_n), .d(gate), .q(gate_synced));
  nutclk_sync #(.WIDTH(3)) gray_sync (.clk(div_out), .reset_n(reset_n), .d(ref_gray), .q(gray_synced));
  nutclk_sync #(.WIDTH(1)) watch_sync (.clk(div_out), .reset_n(reset_n), .d(watch), .q(watch_synced));

  // edge counter
  // the count is held from the close of the gate until it opens again, so the reference
  // domain reads it after the done toggle without a synchroniser
  always_ff @(posedge div_out or negedge reset_n)
    if (!reset_n) begin
      gate_last <= 1'b0;
      count <= '0;
      done_toggle <= 1'b0;
    end else begin
      gate_last <= gate_synced;
      if (gate_synced && !gate_last)
        count <= COUNT_WIDTH'(1);
      else if (gate_synced && count != '1)
        count <= count + 1'b1;
      if (!gate_synced && gate_last)
        done_toggle <= ~done_toggle;
    end

  // reference watchdog
  always_ff @(posedge div_out or negedge reset_n)
    if (!reset_n) begin
      gray_last <= '0;
      idle <= '0;
      ref_missing <= 1'b0;
    end else begin
      gray_last <= gray_synced;
      if (!watch_synced) begin
        idle <= '0;
        ref_missing <= 1'b0;
      end else if (gray_synced != gray_last) begin
        idle <= '0;
      end else if (idle != $bits(idle)'(WATCHDOG_PERIODS - 1)) begin
        idle <= idle + 1'b1;
      end else begin
        ref_missing <= 1'b1;
      end
    end

endmodule

module nutclk_prescale_count
  import nutclk_pkg::*;
(
  input  logic                   pre,
  input  logic                   reset_n,
  input  logic                   gate,
  output logic [COUNT_WIDTH-1:0] count,
  output logic                   done_toggle
);

  logic gate_synced;
  logic gate_last;

  nutclk_sync #(.WIDTH(1)) gate_sync (.clk(pre), .reset_n(reset_n), .d(gate), .q(gate_synced));

  // prescaler edge counter, held in reset outside the trim counts. It does not saturate, for speed:
  // a trim window of 64 reference cycles holds under 700 edges of a 2.1 GHz ring over 4
  always_ff @(posedge pre or negedge reset_n)
    if (!reset_n) begin
      gate_last <= 1'b0;
      count <= '0;
      done_toggle <= 1'b0;
    end else begin
      gate_last <= gate_synced;
      if (gate_synced && !gate_last)
        count <= COUNT_WIDTH'(1);
      else if (gate_synced)
        count <= count + 1'b1;
      if (!gate_synced && gate_last)
        done_toggle <= ~done_toggle;
    end

endmodule
