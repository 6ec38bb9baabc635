package nutclk_pkg;

  // trim law: ip_code = round(TRIM_CONSTANT N / (TRIM_DIVIDE dcount)), dcount of prescaler edges over
  // TRIM_WINDOW reference cycles with the prescaler held at divide by TRIM_PRESCALE; at N = TRIM_DIVIDE
  // dcount equals that of 256 divider cycles, so the constant is the one fitted to that count
  localparam int unsigned TRIM_CONSTANT = 1220;
  localparam int unsigned TRIM_WINDOW = 64;
  localparam int unsigned TRIM_PRESCALE = 4;
  localparam int unsigned TRIM_DIVIDE = 16;

  // count windows, reference cycles
  localparam int unsigned SEARCH_WINDOW = 32;
  localparam int unsigned NEAREST_WINDOW = 64;
  localparam int unsigned LOCK_WINDOW = 64;

  // settling waits, reference cycles of 20 ns
  // the vint force settled to 1 mV in 0.39 to 1.06 us over the corners, so FORCE_WAIT is 1.1 us
  // after a band step the ring settles within 0.5% in up to 391.1 ns at ss, 1.71 v, -40 c (668.7 ns
  // with the first-cut converters) and 32.4 ns at the other corners (band settling bench, schematic)
  localparam int unsigned BAND_WAIT = 40;
  localparam int unsigned FORCE_WAIT = 55;
  // after 0.7 us of settling the force's residue moves a trim count by under 0.01 at ss_hot
  localparam int unsigned TRIM_WAIT = 35;
  localparam int unsigned DIVIDER_RESET = 2;
  // the pfd stays off this long after the trim code is written, for the pumps' settling after a
  // code step; no shorter than FORCE_WAIT, which it replaces in the close
  localparam int unsigned PUMP_WAIT = 120;

  // the pfd is enabled no earlier than BIAS_WAIT cycles after reset, for the integral pump's start-up
  localparam int unsigned BIAS_WAIT = 100;

  // timeouts and lock
  localparam int unsigned DONE_TIMEOUT = 16;
  localparam int unsigned WATCHDOG_PERIODS = 4;
  localparam int unsigned ACQUIRE_WINDOWS = 32;
  // a 10 mV supply step holds the divider edge outside the window for about 1 us, which touches two
  // lock windows of 1.28 us; lock is lost only on misses in more successive windows than that
  localparam int unsigned MISS_WINDOWS = 4;

  // trim bounds, on TRIM_DIVIDE dcount / N
  localparam int unsigned DCOUNT_FLOOR = 12;
  localparam int unsigned DCOUNT_CEILING = 120;
  localparam int unsigned CODE_MIN = 1;
  localparam int unsigned CODE_MAX = 63;

  // widths
  localparam int unsigned COUNT_WIDTH = 10;
  localparam int unsigned TIMER_WIDTH = 9;

endpackage
