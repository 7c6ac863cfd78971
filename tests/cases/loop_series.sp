Known loop with a series resistor in its feedback path, broken as the stability bench breaks it
* The amplifier is a 2 mS transconductor into 1 MOhm and 2 pF. Its output returns to the input
* through 2 kOhm onto 1 pF and 10 MOhm. The series break puts the test source between the output
* and the resistor. The shorted break puts it across the resistor, as a source across a closed
* switch does, so the resistor leaves the measured loop.

* series break
G1 out1 0 fb1 0 2m
Ro1 out1 0 1meg
Co1 out1 0 2p
Vb1 x1 out1 dc 0 ac 0
Ib1 0 x1 dc 0 ac 0
Rs1 x1 fb1 2k
Ri1 fb1 0 10meg
Ci1 fb1 0 1p

* shorted break
G2 out2 0 x2 0 2m
Ro2 out2 0 1meg
Co2 out2 0 2p
Rs2 out2 x2 2k
Vb2 x2 out2 dc 0 ac 0
Ib2 0 x2 dc 0 ac 0
Ri2 x2 0 10meg
Ci2 x2 0 1p

.control
set num_threads=1
foreach break 1 2
  alter vb{$break} acmag=1
  ac dec 20 1k 10g
  let tv = -v(out{$break})/v(x{$break})
  set voltage = $curplot
  alter vb{$break} acmag=0
  alter ib{$break} acmag=1
  ac dec 20 1k 10g
  let ti = i(vb{$break})/(1 - i(vb{$break}))
  wrdata loop_break{$break}.dat {$voltage}.tv ti
  alter ib{$break} acmag=0
end
.endc
.end
