package nutclk_pkg;

  // trim law: ip_code = round(TRIM_CONSTANT / dcount), dcount over TRIM_WINDOW reference cycles
  localparam int unsigned TRIM_CONSTANT = 1195;
  localparam int unsigned TRIM_WINDOW = 256;

endpackage
