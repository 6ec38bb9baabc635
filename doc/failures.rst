Design failures
===============

Each entry gives what failed, its cause and its fix, in the order met.

Loop bring-up
-------------

Behavioural loop slipped a cycle at start
   The first behavioural loop (ideal oscillator, divider and pumps in a deck that is not kept) started
   with a phase error of 19 ns instead of 1 ns and slipped a cycle before it locked. The reference's
   first edge had been placed without regard to the divider, whose first edge came 4.6 ns after reset.
   The loop bench therefore runs an open-loop probe with the PFD held off, takes the divider's first
   edge after the enable and the reference buffer's delay from it, and places the reference edge
   exactly one phase step ahead. The behavioural loop then locked with 14 ps of residual error after
   2.5 µs, which set the run length that the transistor loop uses.
