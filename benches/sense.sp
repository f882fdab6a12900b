* tick-steer trim sense: flip points by bisection in both orientations
* written by scripts/sense_deck.py from benches/sense_control.txt

* ts_dac is included here, not listed for sign-off, so that its drawn ts_array is simulated
.include $ROOT/spice/ts_dac.spice

* supplies
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* reference current from its own fixed rail, 50 Mohm beside it
VREFRAIL REFRAIL 0 3.3
IREF REFRAIL IREF 10u
RREF REFRAIL IREF 50meg

* isolated outputs
RLP IOUTP 0 500
RLN IOUTN 0 500
CLP IOUTP 0 5p
CLN IOUTN 0 5p

* mode controls
VTRIM sTRIM 0 {dvdd}
VPD sPD 0 0
VRANGE sRANGE 0 pwl(0n {dvdd} 14000n {dvdd} 14000.2n 0)
XBTRIM TRIM sTRIM DVDD 0 sg13g2_buf_1
XBPD PD sPD DVDD 0 sg13g2_buf_1
XBRANGE RANGE sRANGE DVDD 0 sg13g2_buf_1

* one CMPCLK pulse a decision, rising 60 ns and falling 5 ns before the end of its period
VCLK sCMPCLK 0 pwl(0n 0 1440n 0 1440.2n {dvdd} 1495n {dvdd} 1495.2n 0 1940n 0 1940.2n {dvdd} 1995n
+ {dvdd} 1995.2n 0 2440n 0 2440.2n {dvdd} 2495n {dvdd} 2495.2n 0 2940n 0 2940.2n {dvdd} 2995n {dvdd}
+ 2995.2n 0 3440n 0 3440.2n {dvdd} 3495n {dvdd} 3495.2n 0 3940n 0 3940.2n {dvdd} 3995n {dvdd}
+ 3995.2n 0 4440n 0 4440.2n {dvdd} 4495n {dvdd} 4495.2n 0 4940n 0 4940.2n {dvdd} 4995n {dvdd}
+ 4995.2n 0 5440n 0 5440.2n {dvdd} 5495n {dvdd} 5495.2n 0 5940n 0 5940.2n {dvdd} 5995n {dvdd}
+ 5995.2n 0 6440n 0 6440.2n {dvdd} 6495n {dvdd} 6495.2n 0 8440n 0 8440.2n {dvdd} 8495n {dvdd}
+ 8495.2n 0 8940n 0 8940.2n {dvdd} 8995n {dvdd} 8995.2n 0 9440n 0 9440.2n {dvdd} 9495n {dvdd}
+ 9495.2n 0 9940n 0 9940.2n {dvdd} 9995n {dvdd} 9995.2n 0 10440n 0 10440.2n {dvdd} 10495n {dvdd}
+ 10495.2n 0 10940n 0 10940.2n {dvdd} 10995n {dvdd} 10995.2n 0 11440n 0 11440.2n {dvdd} 11495n
+ {dvdd} 11495.2n 0 11940n 0 11940.2n {dvdd} 11995n {dvdd} 11995.2n 0 12440n 0 12440.2n {dvdd}
+ 12495n {dvdd} 12495.2n 0 12940n 0 12940.2n {dvdd} 12995n {dvdd} 12995.2n 0 13440n 0 13440.2n
+ {dvdd} 13495n {dvdd} 13495.2n 0 18140n 0 18140.2n {dvdd} 18195n {dvdd} 18195.2n 0 18340n 0
+ 18340.2n {dvdd} 18395n {dvdd} 18395.2n 0 18540n 0 18540.2n {dvdd} 18595n {dvdd} 18595.2n 0 18740n
+ 0 18740.2n {dvdd} 18795n {dvdd} 18795.2n 0 18940n 0 18940.2n {dvdd} 18995n {dvdd} 18995.2n 0
+ 19140n 0 19140.2n {dvdd} 19195n {dvdd} 19195.2n 0 19340n 0 19340.2n {dvdd} 19395n {dvdd} 19395.2n
+ 0 19540n 0 19540.2n {dvdd} 19595n {dvdd} 19595.2n 0 19740n 0 19740.2n {dvdd} 19795n {dvdd}
+ 19795.2n 0 19940n 0 19940.2n {dvdd} 19995n {dvdd} 19995.2n 0 20140n 0 20140.2n {dvdd} 20195n
+ {dvdd} 20195.2n 0 20940n 0 20940.2n {dvdd} 20995n {dvdd} 20995.2n 0 21140n 0 21140.2n {dvdd}
+ 21195n {dvdd} 21195.2n 0 21340n 0 21340.2n {dvdd} 21395n {dvdd} 21395.2n 0 21540n 0 21540.2n
+ {dvdd} 21595n {dvdd} 21595.2n 0 21740n 0 21740.2n {dvdd} 21795n {dvdd} 21795.2n 0 21940n 0
+ 21940.2n {dvdd} 21995n {dvdd} 21995.2n 0 22140n 0 22140.2n {dvdd} 22195n {dvdd} 22195.2n 0 22340n
+ 0 22340.2n {dvdd} 22395n {dvdd} 22395.2n 0 22540n 0 22540.2n {dvdd} 22595n {dvdd} 22595.2n 0
+ 22740n 0 22740.2n {dvdd} 22795n {dvdd} 22795.2n 0 22940n 0 22940.2n {dvdd} 22995n {dvdd} 22995.2n
+ 0)
XBCLK CMPCLK sCMPCLK DVDD 0 sg13g2_buf_1

* steering by segment, one source and buffer for each distinct waveform
* A: source under test and half step on P, reference on N, the rest on DUMP; B swaps P and N
VW0 sW0 0 pwl(0n 0 7000n 0 7000.2n {dvdd} 14000n {dvdd} 14000.2n 0 20400n 0 20400.2n {dvdd})
XBW0 W0 sW0 DVDD 0 sg13g2_buf_1
VW1 sW1 0 pwl(0n {dvdd} 7000n {dvdd} 7000.2n 0 14000n 0 14000.2n {dvdd} 20400n {dvdd} 20400.2n 0)
XBW1 W1 sW1 DVDD 0 sg13g2_buf_1
VW2 sW2 0 0
XBW2 W2 sW2 DVDD 0 sg13g2_buf_1
VW3 sW3 0 pwl(0n {dvdd} 7000n {dvdd} 7000.2n 0 20400n 0 20400.2n {dvdd})
XBW3 W3 sW3 DVDD 0 sg13g2_buf_1
VW4 sW4 0 pwl(0n 0 7000n 0 7000.2n {dvdd} 20400n {dvdd} 20400.2n 0)
XBW4 W4 sW4 DVDD 0 sg13g2_buf_1
VW5 sW5 0 pwl(0n 0 20400n 0 20400.2n {dvdd})
XBW5 W5 sW5 DVDD 0 sg13g2_buf_1
VW6 sW6 0 pwl(0n 0 14000n 0 14000.2n {dvdd} 20400n {dvdd} 20400.2n 0)
XBW6 W6 sW6 DVDD 0 sg13g2_buf_1
VW7 sW7 0 pwl(0n {dvdd} 14000n {dvdd} 14000.2n 0)
XBW7 W7 sW7 DVDD 0 sg13g2_buf_1
VW8 sW8 0 {dvdd}
XBW8 W8 sW8 DVDD 0 sg13g2_buf_1

* every trim code at 8, one buffer a level
VCLO sCLO 0 0
VCHI sCHI 0 {dvdd}
XBCLO CLO sCLO DVDD 0 sg13g2_buf_1
XBCHI CHI sCHI DVDD 0 sg13g2_buf_1

* DAC in trim mode
XDAC AVDD DVDD 0 IREF IOUTP IOUTN RANGE PD TRIM CMPCLK CMP W0 W0 W0 W0 W0 W3 W5 W2 W2 W2 W2 W2 W2 W2
+ W6 W2 W2 W2 W2 W2 W2 W2 W1 W1 W1 W1 W1 W1 W4 W6 W2 W2 W2 W2 W2 W2 W2 W5 W2 W2 W2 W2 W2 W2 W2 W0 W2
+ W2 W2 W2 W2 W2 W7 W8 W8 W8 W8 W8 W8 W8 W7 W8 W8 W8 W8 W8 W8 W8 W2 CLO CLO CLO CHI CLO CLO CLO CHI
+ CLO CLO CLO CHI CLO CLO CLO CHI CLO CLO CLO CHI CLO CLO CLO CHI CLO CLO CLO CHI CLO CLO CLO CHI
+ CLO CLO CLO CHI CLO CLO CLO CHI CLO CLO CLO CHI CLO CLO CLO CHI CLO CLO CLO CHI CLO CLO CLO CHI
+ CLO CLO CLO CHI CLO CLO CLO CHI CLO CLO CLO CHI ts_dac
XBCMP CMPL CMP DVDD 0 sg13g2_buf_1

* current injected at the P sense node, 1 uA per volt of VINJ, with a 1 ns edge
VINJ INJC 0 dc 0 ac 1
RINJ INJC INJF 1k
CINJ INJF 0 1p
GINJ 0 XDAC.OUTP_I INJF 0 1u

* The latch and buffer edges take longer steps with trtol=30 (100 stopped one sample at a clock
* edge with 'timestep too small'). The figures are read at settled levels, and reltol stays at
* 1e-4 for the tens of microvolts that they resolve.
* noopiter skips Newton from zero bias, which meets a singular matrix at once. In the sparse solver
* that first attempt leaves an ordering that slows the gmin stepping after it past 15 CPU minutes
* at the slow corner, while gmin stepping straight away takes about a minute. Nodesets are no help
* here: with them, each resume after the range change stopped with 'timestep too small'.
.options method=gear reltol=1e-4 trtol=30 noopiter

.control
echo "segment level decision" > sense_record.txt
echo "segment_a segment_b vstar_a vstar_b rsense" > sense_levels.txt

* noise at the starting operating point (250 uA range, b4 step, orientation A)
* ngspice has no periodic noise analysis, so noise_mv is an estimate: the preamp output noise from
* 10 kHz to 10 GHz over its low-frequency gain from the sense nodes, with the latch in reset.
* .noise needs the sparse solver and solves its own operating point. ngspice starts every analysis
* from zero bias, so the transient below pays a second one.
option sparse
noise v(xdac.prep, xdac.pren) vinj dec 10 10k 10G
setplot const
let onz = noise2.onoise_total
let hinj = sqrt(noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0])

* The transient stays on the sparse solver. With KLU its operating point failed on one slow sample
* (gmin and source stepping both), where the sparse one converged.

* segment timing, two orientations a step
compose t0 values 0 7e-06 1.4e-05 2.04e-05
compose tdec values 5e-07 5e-07 2e-07 2e-07
compose ilsb values 2.44e-07 2.44e-07 9.76e-07 9.76e-07
compose nset values 2 2 20 2
compose nper values 14 14 32 14
let nseg = 4
let ndec = 11
let window = 2
let imid = vector(nseg * ndec)
let istar = vector(nseg)
let clipped = 0

* bisection on the injected current, window LSB either side, where CMP=1 asks for less on P
* Each decision is read, and the next level applied, at the breakpoint where CMPCLK starts to
* fall. The time step is short there already, so the jump in VINJ costs few extra timepoints.
save v(cmp) v(xdac.sensep) v(xdac.sensen)
let s = 0
while s < nseg
  let lo = -window * ilsb[s]
  let hi = window * ilsb[s]
  let k = 0
  while k < ndec
    let mid = (lo + hi) / 2
    let imid[s * ndec + k] = mid
    let vset = mid * 1e6
    alter vinj dc = $&vset
    let k = k + 1
    let ts = t0[s] + (nset[s] + k) * tdec[s] - 5.001e-9
    delete all
    stop when time > $&ts
    if s + k = 1
      tran 1e-08 2.32e-05 0 1e-07
    else
      resume
    end
    let c = v(cmp)[length(v(cmp)) - 1]
    if c > 0.5
      let hi = mid
      echo "$&s $&mid 1" >> sense_record.txt
    else
      let lo = mid
      echo "$&s $&mid 0" >> sense_record.txt
    end
  end

  * hold the flip point for one period, then release it where the next segment's steering starts
  let mid = (lo + hi) / 2
  let istar[s] = mid
  if abs(mid) > 0.995 * window * ilsb[s]
    let clipped = clipped + 1
  end
  let vset = mid * 1e6
  alter vinj dc = $&vset
  let ts = t0[s] + nper[s] * tdec[s] - 1e-12
  delete all
  stop when time > $&ts
  resume
  alter vinj dc = 0
  let s = s + 1
end
delete all
resume

* flip points to sense voltages
* V* is the settled P-N sense voltage with the flip current held. The raw offset is the mean flip
* current times the sense resistance, so it holds the load mismatch as well as the comparator's.
let vd = v(xdac.sensep) - v(xdac.sensen)
let rfirst = 0
let c = 0
foreach name b4lo m8hi
  let sa = 2 * c
  let sb = 2 * c + 1
  let ta = t0[sa] + nper[sa] * tdec[sa] - 70e-9
  let tb = t0[sb] + nper[sb] * tdec[sb] - 70e-9
  let t1 = t0[sa] + (nset[sa] + 1) * tdec[sa] - 70e-9
  let t2 = t0[sa] + (nset[sa] + 2) * tdec[sa] - 70e-9
  meas tran vstara find vd at=$&ta
  meas tran vstarb find vd at=$&tb
  meas tran vfirst find vd at=$&t1
  meas tran vsecond find vd at=$&t2
  let rsense = (vsecond - vfirst) / (imid[sa * ndec + 1] - imid[sa * ndec])
  if c = 0
    let rfirst = rsense
  end
  echo "$&sa $&sb $&vstara $&vstarb $&rsense" >> sense_levels.txt
  let c = c + 1
end

let noise_mv = onz * rfirst * 1e-6 / hinj * 1e3
let clipped_searches = clipped
print noise_mv clipped_searches
rusage time
.endc
.end
