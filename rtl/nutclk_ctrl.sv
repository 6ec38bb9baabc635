module nutclk_ctrl
  import nutclk_pkg::*;
(
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       div_out,
  input  logic       phase_ok,
  input  logic       pre,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_wr,
  output logic [7:0] reg_rdata,
  output logic [3:0] band,
  output logic [5:0] ip_code,
  output logic       pfd_en,
  output logic       vint_force,
  output logic [2:0] sel,
  output logic [2:0] nsel,
  output logic       div_rst,
  output logic       lock
);

  logic                          ref_reset_n;
  logic                          div_reset_n;
  logic                          pre_reset_n;
  logic                          restart;
  logic                          enable_set;
  logic                          auto_relock;
  logic [2:0]                    nsel_set;
  logic                          band_override_set;
  logic [3:0]                    band_set;
  logic                          trim_override_set;
  logic [5:0]                    code_set;
  logic                          gate;
  logic                          pfd_request;
  logic                          watch;
  logic                          lock_request;
  logic [COUNT_WIDTH-1:0]        count;
  logic                          done_toggle;
  logic                          done_synced;
  logic                          done_last;
  logic                          prescale;
  logic [2:0]                    nsel_used;
  logic [COUNT_WIDTH-1:0]        pre_count;
  logic                          pre_done_toggle;
  logic                          pre_done_synced;
  logic                          pre_done_last;
  logic                          ref_missing;
  logic                          ref_missing_synced;
  logic [2:0]                    ref_binary;
  logic [2:0]                    ref_gray;
  logic                          lost_event;
  logic                          miss_event;
  logic                          phase_sample;
  logic                          phase_synced;
  logic                          cal_done;
  logic                          cal_error;
  logic                          busy;
  logic signed [COUNT_WIDTH:0]   dcount;

  nutclk_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .reset_n(ref_reset_n));
  nutclk_reset_sync div_reset (.clk(div_out), .rst_n(rst_n), .reset_n(div_reset_n));
  // the prescaler's domain runs only while the trim holds the prescaler at divide by 4; prescale is
  // cleared at once by rst_n through the reference domain's reset
  nutclk_reset_sync pre_reset (.clk(pre), .rst_n(prescale), .reset_n(pre_reset_n));

  nutclk_registers registers (
    .clk(ref_clk), .reset_n(ref_reset_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_wr(reg_wr), .reg_rdata(reg_rdata),
    .enable(enable_set), .auto_relock(auto_relock), .nsel(nsel_set),
    .band_override(band_override_set), .band(band_set),
    .trim_override(trim_override_set), .code(code_set), .restart(restart),
    .band_used(band), .code_used(ip_code), .locked(lock), .lost_event(lost_event), .miss_event(miss_event),
    .cal_done(cal_done), .cal_error(cal_error), .busy(busy), .dcount(dcount)
  );

  nutclk_sequencer sequencer (
    .clk(ref_clk), .reset_n(ref_reset_n),
    .restart(restart), .enable_set(enable_set), .auto_relock(auto_relock), .nsel_set(nsel_set),
    .band_override_set(band_override_set), .band_set(band_set),
    .trim_override_set(trim_override_set), .code_set(code_set),
    .done(prescale ? pre_done_synced != pre_done_last : done_synced != done_last),
    .count(prescale ? pre_count : count), .ref_missing(ref_missing_synced), .in_window(phase_synced),
    .band(band), .ip_code(ip_code), .nsel(nsel_used), .prescale(prescale), .vint_force(vint_force), .sel(sel),
    .div_rst(div_rst), .gate(gate), .pfd_en(pfd_request), .watch(watch), .lock(lock_request),
    .lost_event(lost_event), .miss_event(miss_event), .cal_done(cal_done), .cal_error(cal_error), .busy(busy), .dcount(dcount)
  );

  nutclk_count counter (
    .div_out(div_out), .reset_n(div_reset_n), .gate(gate), .ref_gray(ref_gray), .watch(watch),
    .count(count), .done_toggle(done_toggle), .ref_missing(ref_missing)
  );

  nutclk_prescale_count prescale_counter (
    .pre(pre), .reset_n(pre_reset_n), .gate(gate), .count(pre_count), .done_toggle(pre_done_toggle)
  );

  // nsel 0 has no swallow cycle, so the modulus control holds the prescaler at divide by 4
  assign nsel = prescale ? 3'd0 : nsel_used;

  // reference domain side of the counter
  nutclk_sync #(.WIDTH(1)) done_sync (.clk(ref_clk), .reset_n(ref_reset_n), .d(done_toggle), .q(done_synced));
  nutclk_sync #(.WIDTH(1)) missing_sync (.clk(ref_clk), .reset_n(ref_reset_n), .d(ref_missing), .q(ref_missing_synced));
  nutclk_sync #(.WIDTH(1)) pre_done_sync (.clk(ref_clk), .reset_n(ref_reset_n), .d(pre_done_toggle), .q(pre_done_synced));

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      done_last <= 1'b0;
      pre_done_last <= 1'b0;
      ref_binary <= '0;
      ref_gray <= '0;
    end else begin
      done_last <= done_synced;
      pre_done_last <= pre_done_synced;
      ref_binary <= ref_binary + 1'b1;
      ref_gray <= (ref_binary + 1'b1) ^ ((ref_binary + 1'b1) >> 1);
    end

  // phase window: the detector's output settles within 1.4 ns of a locked reference edge, so it is
  // sampled on the falling edge and retimed on the next rising edge, which resolves an unlocked sample
  always_ff @(negedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n)
      phase_sample <= 1'b0;
    else
      phase_sample <= phase_ok;

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n)
      phase_synced <= 1'b0;
    else
      phase_synced <= phase_sample;

  // the watchdog acts from the divider domain while the reference is stopped
  assign pfd_en = pfd_request && !ref_missing;
  assign lock = lock_request && !ref_missing;

endmodule
