Offset of the detection chain at the -8 dBm level, det and cmp together
.include benches/levels.inc
.csparam vcm={vcm}
.csparam dv8={vref_m8}
.csparam a8={tone_m8}
.param trst=10n tclk=110n

* SUPPLIES
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* TONE
* 50 ohm source into 50 ohm, with 1 pF of MIM for the C2 bank
Vs src 0 dc 0 ac 1 sin(0 0 2.44g)
Rs src in 50
Rl in 0 50
XCb in 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* REFERENCES AND CONTROLS
Vcm vcm0 0 {vcm}
Rcm vcm0 vcm 1k
Vref vref0 0 {vcm}
Rref vref0 vref 1k
Ven en0 0 {vdd}
Ren en0 en 100
* one bit read as the logic does it (RST for one cycle, M = 4 cycles, one strobe)
Vrst rst0 0 pulse(0 {vdd} {trst} 50p 50p 20n 1)
Rrst rst0 rst 100
Vclk clk0 0 pulse(0 {vdd} {tclk} 50p 50p 9.95n 1)
Rclk clk0 clk 100

Xd vdd 0 in vcm vref en rst detp detn det
Xc vddc 0 clk detp detn out cmp

.control
set num_threads=1
save v(in) v(detp) v(detn) v(out)

* source-to-IN gain at 2.44 GHz
ac lin 1 2.44e9 2.44e9
let gin = mag(v(in))
set gin = "$&gin"
let amp = a8/$gin
alter @vs[sin] = [ 0 $&amp 2.44e9 ]

* BISECTION OF VREF
* VREF - VCM - vref_m8 is searched between -4 and +4 mV in six reads, to 125 uV. If every
* read falls on one side, the flip is beyond 4 mV and seven more reads search out to 16 mV.
* OUT high means DETP > DETN, so VREF is raised.
set lo = -4e-3
set hi = 4e-3
set k = 0
set moved_lo = 0
set moved_hi = 0
set wide = 0
repeat 13
  if $k eq 6
    if $moved_lo eq 0
      set hi = -4e-3
      set lo = -16e-3
      set wide = 1
    end
    if $moved_hi eq 0
      set lo = 4e-3
      set hi = 16e-3
      set wide = 1
    end
  end
  if $k lt 6 | $wide eq 1
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    let vr = vcm + dv8 + $mid
    alter @vref[dc] = $&vr
    tran 10p 119n
    meas tran dec find v(out) at=118n
    meas tran pk avg v(detp) from=98n to=108n
    meas tran nk avg v(detn) from=98n to=108n
    if $k eq 0
      set n_first = "$&nk"
      set v_first = $mid
    end
    if $k eq 1
      set n_second = "$&nk"
      set v_second = $mid
    end
    set p8 = "$&pk"
    if dec > 0.9
      set lo = $mid
      set moved_lo = 1
    else
      set hi = $mid
      set moved_hi = 1
    end
  end
  let kn = $k + 1
  set k = "$&kn"
end
let vflip = ($lo + $hi)/2
set vflip = "$&vflip"

* HELD SLOPE
* DETP at a tone 0.5 dB above the reference's, against the bisection's own DETP
let a85 = a8*10^(0.5/20)
set a85 = "$&a85"
let amp = $a85/$gin
alter @vs[sin] = [ 0 $&amp 2.44e9 ]
tran 10p 108n
meas tran p85 avg v(detp) from=98n to=108n

* FIGURES
* replica gain from the first two reads
let grep = ($n_second - $n_first)/($v_second - $v_first)
let slope = (p85 - $p8)/($a85 - a8)
* offset at the comparator's input, DETP - DETN at the -8 dBm tone with the committed reference
let offset_mv = grep*$vflip*1e3
* the same as a shift of the -8 dBm flip point
let af8 = a8 - grep*$vflip/slope
let offset_db = 20*log10(af8/a8)
let vref_flip_mv = (dv8 + $vflip)*1e3
echo "offset_mv = $&offset_mv"
echo "offset_db = $&offset_db"
echo "vref_flip_mv = $&vref_flip_mv"
echo "slope = $&slope"
echo "replica_gain = $&grep"
.endc
.end
