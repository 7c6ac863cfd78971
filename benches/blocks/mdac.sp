mdac test
.include $ROOT/cells/mdac.spice
Vdd vdda 0 {vdd}
Ib vdda ib 20u
Xd 0 0 0 0 outp outn 0 ib 0 0 0 0 0 0 vdda 0 mdac
.control
set num_threads=1
op
echo "x_v = $&v(ib)"
.endc
.end
