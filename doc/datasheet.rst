nutclk datasheet
================

nutclk is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 12 to 16 and delivers
eight phases of a 600 to 800 MHz clock, 45° apart, on SKY130 at 1.8 V ±5% from −40 to 125 °C. Every
figure below names the run that made it and says whether it comes from the schematic, the model or an
extracted layout. No layout is drawn yet, so every transistor figure is from the schematic.

Changes from the published design
---------------------------------

The ring is the four-stage differential ring with a PMOS symmetric load of *Design, Analysis and Total
Ionization Dose Test of a 3GHz Voltage-Controlled-Oscillator* (section III.A).

.. list-table::
   :header-rows: 1

   * - published
     - nutclk
     - reason
   * - 0.25 µm silicon-on-sapphire, 2.5 V
     - SKY130 bulk, 1.8 V ±5%
     - target process; the pair sits on a grounded body and pays body effect
   * - NMOS pair
     - nfet_01v8_lvt pair
     - headroom and gain at 1.71 V
   * - one load control Vbp
     - an integral and a proportional control device in parallel with the diode device
     - the dual-path loop drives the two controls separately
   * - tail bias Vbn sets the rate
     - a 4-bit band code switches binary-weighted load segments and tail segments together
     - equation 5 has no tail term, so the tail alone cannot move a band
   * - 3 GHz
     - 600 to 800 MHz, with MIM load capacitors on every stage
     - serial-link rate and eight phases of 156.25 ps
   * - dose-induced threshold shifts
     - process, supply and temperature corners
     - the same sensitivities of equations 5, 9, 12 and 13
