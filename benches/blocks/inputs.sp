input capacitance of the top level's inputs by .ac at 1 mhz, every input held low (held 0) and then high (held 1)
.include kit.spice
.include cells.spice
.param level=0

vsup vdd 0 {vdd}
vref_clk ref_clk 0 dc {level*vdd} ac 0
ven en 0 dc {level*vdd} ac 0
vforce force 0 dc {level*vdd} ac 0
vsel0 sel0 0 dc {level*vdd} ac 0
vsel1 sel1 0 dc {level*vdd} ac 0
vsel2 sel2 0 dc {level*vdd} ac 0
vb0 b0 0 dc {level*vdd} ac 0
vb1 b1 0 dc {level*vdd} ac 0
vb2 b2 0 dc {level*vdd} ac 0
vb3 b3 0 dc {level*vdd} ac 0
vc0 c0 0 dc {level*vdd} ac 0
vc1 c1 0 dc {level*vdd} ac 0
vc2 c2 0 dc {level*vdd} ac 0
vc3 c3 0 dc {level*vdd} ac 0
vc4 c4 0 dc {level*vdd} ac 0
vc5 c5 0 dc {level*vdd} ac 0
vnsel0 nsel0 0 dc {level*vdd} ac 0
vnsel1 nsel1 0 dc {level*vdd} ac 0
vnsel2 nsel2 0 dc {level*vdd} ac 0
vdiv_rst div_rst 0 dc {level*vdd} ac 0
xtop ref_clk en force sel0 sel1 sel2 b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 nsel0 nsel1 nsel2 div_rst
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 div_out phase_ok pre vdd 0 nutclk

.control
set num_threads=1
foreach held 0 1
  alterparam level=$held
  reset
  foreach source vref_clk ven vforce vsel0 vsel1 vsel2 vb0 vb1 vb2 vb3 vc0 vc1 vc2 vc3 vc4 vc5 vnsel0 vnsel1 vnsel2 vdiv_rst
    alter @{$source}[acmag]=1
    ac lin 1 1meg 1meg
    let farad = -imag({$source}#branch)/(2*pi*1e6)
    echo "input $source held $held farad $&farad"
    alter @{$source}[acmag]=0
  end
end
.endc
.end
