* tick-steer trim sense: flip points by bisection in both orientations
* written by scripts/sense_deck.py from benches/sense_control.txt

* ts_dac is included here, not listed for sign-off, so that its drawn ts_array is simulated
.include $ROOT/spice/ts_dac.spice

* every operating point starts from the nodesets that make nodesets wrote from this deck's own runs
.include $ROOT/benches/nodesets/sense.ns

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
VRANGE sRANGE 0 pwl(0n {dvdd} 10500n {dvdd} 10500.2n 0)
XBTRIM TRIM sTRIM DVDD 0 sg13g2_buf_1
XBPD PD sPD DVDD 0 sg13g2_buf_1
XBRANGE RANGE sRANGE DVDD 0 sg13g2_buf_1

* one CMPCLK pulse a decision, rising 60 ns and falling 5 ns before the end of its period
VCLK sCMPCLK 0 pwl(0n 0 940n 0 940.2n {dvdd} 995n {dvdd} 995.2n 0 1440n 0 1440.2n {dvdd} 1495n
+ {dvdd} 1495.2n 0 1940n 0 1940.2n {dvdd} 1995n {dvdd} 1995.2n 0 2440n 0 2440.2n {dvdd} 2495n {dvdd}
+ 2495.2n 0 2940n 0 2940.2n {dvdd} 2995n {dvdd} 2995.2n 0 3440n 0 3440.2n {dvdd} 3495n {dvdd}
+ 3495.2n 0 3940n 0 3940.2n {dvdd} 3995n {dvdd} 3995.2n 0 4440n 0 4440.2n {dvdd} 4495n {dvdd}
+ 4495.2n 0 4940n 0 4940.2n {dvdd} 4995n {dvdd} 4995.2n 0 6440n 0 6440.2n {dvdd} 6495n {dvdd}
+ 6495.2n 0 6940n 0 6940.2n {dvdd} 6995n {dvdd} 6995.2n 0 7440n 0 7440.2n {dvdd} 7495n {dvdd}
+ 7495.2n 0 7940n 0 7940.2n {dvdd} 7995n {dvdd} 7995.2n 0 8440n 0 8440.2n {dvdd} 8495n {dvdd}
+ 8495.2n 0 8940n 0 8940.2n {dvdd} 8995n {dvdd} 8995.2n 0 9440n 0 9440.2n {dvdd} 9495n {dvdd}
+ 9495.2n 0 9940n 0 9940.2n {dvdd} 9995n {dvdd} 9995.2n 0 14640n 0 14640.2n {dvdd} 14695n {dvdd}
+ 14695.2n 0 14840n 0 14840.2n {dvdd} 14895n {dvdd} 14895.2n 0 15040n 0 15040.2n {dvdd} 15095n
+ {dvdd} 15095.2n 0 15240n 0 15240.2n {dvdd} 15295n {dvdd} 15295.2n 0 15440n 0 15440.2n {dvdd}
+ 15495n {dvdd} 15495.2n 0 15640n 0 15640.2n {dvdd} 15695n {dvdd} 15695.2n 0 15840n 0 15840.2n
+ {dvdd} 15895n {dvdd} 15895.2n 0 16040n 0 16040.2n {dvdd} 16095n {dvdd} 16095.2n 0 16240n 0
+ 16240.2n {dvdd} 16295n {dvdd} 16295.2n 0 16840n 0 16840.2n {dvdd} 16895n {dvdd} 16895.2n 0 17040n
+ 0 17040.2n {dvdd} 17095n {dvdd} 17095.2n 0 17240n 0 17240.2n {dvdd} 17295n {dvdd} 17295.2n 0
+ 17440n 0 17440.2n {dvdd} 17495n {dvdd} 17495.2n 0 17640n 0 17640.2n {dvdd} 17695n {dvdd} 17695.2n
+ 0 17840n 0 17840.2n {dvdd} 17895n {dvdd} 17895.2n 0 18040n 0 18040.2n {dvdd} 18095n {dvdd}
+ 18095.2n 0 18240n 0 18240.2n {dvdd} 18295n {dvdd} 18295.2n 0)
XBCLK CMPCLK sCMPCLK DVDD 0 sg13g2_buf_1

* step pacing through the latch's regeneration
* ngspice let the step grow past the latch's regeneration time constant (77 ps against about 60)
* and diverged. The truncation error of a sine and a cosine on two 1 pF capacitors of their own
* holds the step to about 45 ps while CMPCLK is high and the lower of the latch's nodes has not
* yet fallen to 15 % of DVDD, and PACEOPEN keeps it so for a tail that covers the SR flip. A
* fixed 0.5 ns after the rise was too short for a slow decision. The pacing only reads the latch,
* and the gate's corners sit on CMPCLK's, so no breakpoint is added.
VPACEGATE PACEGATE 0 pwl(0n 0 940.2n 0 995n 1 995.2n 0 1440.2n 0 1495n 1 1495.2n 0 1940.2n 0 1995n 1
+ 1995.2n 0 2440.2n 0 2495n 1 2495.2n 0 2940.2n 0 2995n 1 2995.2n 0 3440.2n 0 3495n 1 3495.2n 0
+ 3940.2n 0 3995n 1 3995.2n 0 4440.2n 0 4495n 1 4495.2n 0 4940.2n 0 4995n 1 4995.2n 0 6440.2n 0
+ 6495n 1 6495.2n 0 6940.2n 0 6995n 1 6995.2n 0 7440.2n 0 7495n 1 7495.2n 0 7940.2n 0 7995n 1
+ 7995.2n 0 8440.2n 0 8495n 1 8495.2n 0 8940.2n 0 8995n 1 8995.2n 0 9440.2n 0 9495n 1 9495.2n 0
+ 9940.2n 0 9995n 1 9995.2n 0 14640.2n 0 14695n 1 14695.2n 0 14840.2n 0 14895n 1 14895.2n 0 15040.2n
+ 0 15095n 1 15095.2n 0 15240.2n 0 15295n 1 15295.2n 0 15440.2n 0 15495n 1 15495.2n 0 15640.2n 0
+ 15695n 1 15695.2n 0 15840.2n 0 15895n 1 15895.2n 0 16040.2n 0 16095n 1 16095.2n 0 16240.2n 0
+ 16295n 1 16295.2n 0 16840.2n 0 16895n 1 16895.2n 0 17040.2n 0 17095n 1 17095.2n 0 17240.2n 0
+ 17295n 1 17295.2n 0 17440.2n 0 17495n 1 17495.2n 0 17640.2n 0 17695n 1 17695.2n 0 17840.2n 0
+ 17895n 1 17895.2n 0 18040.2n 0 18095n 1 18095.2n 0 18240.2n 0 18295n 1 18295.2n 0)
RPACEGATE PACEGATE 0 1meg
BPACEOPEN 0 PACEOPEN I = 1e-6 * (100 * max(0, max(0, min(V(XDAC.XLATCH.VOP), V(XDAC.XLATCH.VON)) / {dvdd} - 0.15) - V(PACEOPEN)) + max(0, min(V(XDAC.XLATCH.VOP), V(XDAC.XLATCH.VON)) / {dvdd} - 0.15) - V(PACEOPEN))
CPACEOPEN PACEOPEN 0 0.15f
BPACESIN PACESIN 0 V = 30000 * pwr(max(0, max(V(PACEOPEN), max(0, min(V(XDAC.XLATCH.VOP), V(XDAC.XLATCH.VON)) / {dvdd} - 0.15))) * V(PACEGATE), 2) * sin(6.283185 * time / 9e-10)
CPACESIN PACESIN 0 1p
BPACECOS PACECOS 0 V = 30000 * pwr(max(0, max(V(PACEOPEN), max(0, min(V(XDAC.XLATCH.VOP), V(XDAC.XLATCH.VON)) / {dvdd} - 0.15))) * V(PACEGATE), 2) * cos(6.283185 * time / 9e-10)
CPACECOS PACECOS 0 1p

* steering by segment, one source and buffer for each distinct waveform
* A: source under test and half step on P, reference on N, the rest on DUMP; B swaps P and N
VW0 sW0 0 pwl(0n 0 5500n 0 5500.2n {dvdd} 10500n {dvdd} 10500.2n 0 16500n 0 16500.2n {dvdd})
XBW0 W0 sW0 DVDD 0 sg13g2_buf_1
VW1 sW1 0 pwl(0n {dvdd} 5500n {dvdd} 5500.2n 0 10500n 0 10500.2n {dvdd} 16500n {dvdd} 16500.2n 0)
XBW1 W1 sW1 DVDD 0 sg13g2_buf_1
VW2 sW2 0 0
XBW2 W2 sW2 DVDD 0 sg13g2_buf_1
VW3 sW3 0 pwl(0n {dvdd} 5500n {dvdd} 5500.2n 0 16500n 0 16500.2n {dvdd})
XBW3 W3 sW3 DVDD 0 sg13g2_buf_1
VW4 sW4 0 pwl(0n 0 5500n 0 5500.2n {dvdd} 16500n {dvdd} 16500.2n 0)
XBW4 W4 sW4 DVDD 0 sg13g2_buf_1
VW5 sW5 0 pwl(0n 0 16500n 0 16500.2n {dvdd})
XBW5 W5 sW5 DVDD 0 sg13g2_buf_1
VW6 sW6 0 pwl(0n 0 10500n 0 10500.2n {dvdd} 16500n {dvdd} 16500.2n 0)
XBW6 W6 sW6 DVDD 0 sg13g2_buf_1
VW7 sW7 0 pwl(0n {dvdd} 10500n {dvdd} 10500.2n 0)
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

* The bisection, run by the bench in the circuit so that the transient never stops. Segment s
* holds its injected level on As, which starts at 0. In the window before each CMPCLK fall, VCs
* rises from 0 to 1 and back, and while it is above 0.5, Ms settles to As less the search's next
* step (VSTPs) when CMP=1 (less on P), or plus it when CMP=0; while VCs is below 0.5, As follows
* Ms. The two never conduct together, and each settles through at least 25 time constants; what
* is left is Newton's tolerance on the largest steps. VSTPs changes at the CMPCLK rise, before its
* window. GATEs passes As to INJB during its segment. RMs gives the pair a DC path (a 1 s time
* constant against a segment of a few us). The second orientation starts at the mirror of the
* first one's held flip point, which its Ms takes from the first As while VIs is high, just before
* the segment starts. Every node here that only a source drives has 1 Mohm to ground, since KLU
* cannot place a nodeset on a node without a diagonal entry.
VSTP0 STP0 0 pwl(0n 0.244 1440n 0.244 1440.2n 0.122 1940n 0.122 1940.2n 0.061 2440n 0.061 2440.2n
+ 0.0305 2940n 0.0305 2940.2n 0.01525 3440n 0.01525 3440.2n 0.007625 3940n 0.007625 3940.2n
+ 0.0038125 4440n 0.0038125 4440.2n 0.00190625 4940n 0.00190625 4940.2n 0.000953125)
RSTP0 STP0 0 1meg
VC0 C0 0 pwl(0n 0 975n 0 985n 1 995n 0 1475n 0 1485n 1 1495n 0 1975n 0 1985n 1 1995n 0 2475n 0 2485n
+ 1 2495n 0 2975n 0 2985n 1 2995n 0 3475n 0 3485n 1 3495n 0 3975n 0 3985n 1 3995n 0 4475n 0 4485n 1
+ 4495n 0 4975n 0 4985n 1 4995n 0)
RC0 C0 0 1meg
BM0 0 M0 I = 0.005 * max(0, 2 * V(C0) - 1) * (V(A0) + V(STP0) * (1 - 2 * V(CMP) / {dvdd}) - V(M0))
CM0 M0 0 1p
RM0 M0 0 1e12
BA0 0 A0 I = 0.005 * max(0, 1 - 2 * V(C0)) * (V(M0) - V(A0))
CA0 A0 0 1p
VGATE0 GATE0 0 pwl(0n 1 5500n 1 5500.2n 0)
RGATE0 GATE0 0 1meg
VSTP1 STP1 0 pwl(0n 0.122 6940n 0.122 6940.2n 0.061 7440n 0.061 7440.2n 0.0305 7940n 0.0305 7940.2n
+ 0.01525 8440n 0.01525 8440.2n 0.007625 8940n 0.007625 8940.2n 0.0038125 9440n 0.0038125 9440.2n
+ 0.00190625 9940n 0.00190625 9940.2n 0.000953125)
RSTP1 STP1 0 1meg
VC1 C1 0 pwl(0n 0 6475n 0 6485n 1 6495n 0 6975n 0 6985n 1 6995n 0 7475n 0 7485n 1 7495n 0 7975n 0
+ 7985n 1 7995n 0 8475n 0 8485n 1 8495n 0 8975n 0 8985n 1 8995n 0 9475n 0 9485n 1 9495n 0 9975n 0
+ 9985n 1 9995n 0)
RC1 C1 0 1meg
VI1 I1 0 pwl(0n 0 5460n 0 5470n 1 5480n 0)
RI1 I1 0 1meg
BM1 0 M1 I = 0.005 * max(0, 2 * V(C1) - 1) * (V(A1) + V(STP1) * (1 - 2 * V(CMP) / {dvdd}) - V(M1)) + 0.005 * max(0, 2 * V(I1) - 1) * (-V(A0) - V(M1))
CM1 M1 0 1p
RM1 M1 0 1e12
BA1 0 A1 I = 0.005 * max(0, 1 - 2 * V(C1)) * (V(M1) - V(A1))
CA1 A1 0 1p
VGATE1 GATE1 0 pwl(0n 0 5500n 0 5500.2n 1 10500n 1 10500.2n 0)
RGATE1 GATE1 0 1meg
VSTP2 STP2 0 pwl(0n 0.976 14840n 0.976 14840.2n 0.488 15040n 0.488 15040.2n 0.244 15240n 0.244
+ 15240.2n 0.122 15440n 0.122 15440.2n 0.061 15640n 0.061 15640.2n 0.0305 15840n 0.0305 15840.2n
+ 0.01525 16040n 0.01525 16040.2n 0.007625 16240n 0.007625 16240.2n 0.0038125)
RSTP2 STP2 0 1meg
VC2 C2 0 pwl(0n 0 14675n 0 14685n 1 14695n 0 14875n 0 14885n 1 14895n 0 15075n 0 15085n 1 15095n 0
+ 15275n 0 15285n 1 15295n 0 15475n 0 15485n 1 15495n 0 15675n 0 15685n 1 15695n 0 15875n 0 15885n 1
+ 15895n 0 16075n 0 16085n 1 16095n 0 16275n 0 16285n 1 16295n 0)
RC2 C2 0 1meg
BM2 0 M2 I = 0.005 * max(0, 2 * V(C2) - 1) * (V(A2) + V(STP2) * (1 - 2 * V(CMP) / {dvdd}) - V(M2))
CM2 M2 0 1p
RM2 M2 0 1e12
BA2 0 A2 I = 0.005 * max(0, 1 - 2 * V(C2)) * (V(M2) - V(A2))
CA2 A2 0 1p
VGATE2 GATE2 0 pwl(0n 0 10500n 0 10500.2n 1 16500n 1 16500.2n 0)
RGATE2 GATE2 0 1meg
VSTP3 STP3 0 pwl(0n 0.488 17040n 0.488 17040.2n 0.244 17240n 0.244 17240.2n 0.122 17440n 0.122
+ 17440.2n 0.061 17640n 0.061 17640.2n 0.0305 17840n 0.0305 17840.2n 0.01525 18040n 0.01525 18040.2n
+ 0.007625 18240n 0.007625 18240.2n 0.0038125)
RSTP3 STP3 0 1meg
VC3 C3 0 pwl(0n 0 16875n 0 16885n 1 16895n 0 17075n 0 17085n 1 17095n 0 17275n 0 17285n 1 17295n 0
+ 17475n 0 17485n 1 17495n 0 17675n 0 17685n 1 17695n 0 17875n 0 17885n 1 17895n 0 18075n 0 18085n 1
+ 18095n 0 18275n 0 18285n 1 18295n 0)
RC3 C3 0 1meg
VI3 I3 0 pwl(0n 0 16460n 0 16470n 1 16480n 0)
RI3 I3 0 1meg
BM3 0 M3 I = 0.005 * max(0, 2 * V(C3) - 1) * (V(A3) + V(STP3) * (1 - 2 * V(CMP) / {dvdd}) - V(M3)) + 0.005 * max(0, 2 * V(I3) - 1) * (-V(A2) - V(M3))
CM3 M3 0 1p
RM3 M3 0 1e12
BA3 0 A3 I = 0.005 * max(0, 1 - 2 * V(C3)) * (V(M3) - V(A3))
CA3 A3 0 1p
VGATE3 GATE3 0 pwl(0n 0 16500n 0 16500.2n 1)
RGATE3 GATE3 0 1meg
BINJ INJB 0 V = V(A0) * V(GATE0) + V(A1) * V(GATE1) + V(A2) * V(GATE2) + V(A3) * V(GATE3)
RINJB INJB 0 1meg

* current injected at the P sense node, 1 uA per volt of INJC, with a 1 ns edge; VINJ is the
* input of the noise analysis
VINJ INJC INJB dc 0 ac 1
RINJ INJC INJF 1k
CINJ INJF 0 1p
GINJ 0 XDAC.OUTP_I INJF 0 1u

* trtol 10: at 30, a CMPCLK rise stopped one sample with 'timestep too small', and with 40 Newton
* iterations a time point (itl4) it ran through but err_mv moved by up to 0.17 mV at fast. reltol
* 1e-3 and 9 decisions a search moved err_mv by at most 0.036 mV against the 1 mV limit (figures
* before and after in the design notes).
.options method=gear reltol=1e-3 trtol=10

.control
echo "segment level decision" > sense_record.txt
echo "segment_a segment_b vstar_a vstar_b rsense" > sense_levels.txt

* The operating point of the starting state, for make nodesets.
option sparse
op
write op.raw

* noise at the starting operating point (250 uA range, b4 step, orientation A)
* ngspice has no periodic noise analysis, so noise_mv is an estimate: the preamp output noise from
* 10 kHz to 10 GHz over its low-frequency gain from the sense nodes, with the latch in reset.
* .noise needs the sparse solver. Every analysis solves its own operating point, each from the
* nodesets in a few Newton iterations.
noise v(xdac.prep, xdac.pren) vinj dec 10 10k 10G
setplot const
let onz = noise2.onoise_total
let hinj = sqrt(noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0])

* One transient, with no stop: the bench's hold pairs run the bisection. It runs on KLU, which
* takes the same steps as the sparse solver at less CPU a step. A KLU operating point once failed on
* a slow sample from zero bias, but every operating point now starts from the nodesets.
save v(cmp) v(xdac.sensep) v(xdac.sensen) v(injb) v(dvdd)
option klu
tran 1e-08 1.85e-05 0 1e-07
let vlogic = v(dvdd)[0]

* segment timing, two orientations a step
compose t0 values 0 5.5e-06 1.05e-05 1.65e-05
compose tdec values 5e-07 5e-07 2e-07 2e-07
compose ilsb values 2.44e-07 2.44e-07 9.76e-07 9.76e-07
compose nset values 1 1 20 1
compose nper values 11 10 30 10
compose ndec values 9 8 9 8
compose half values 2 1 2 1
compose centred values 0 1 0 1
let nseg = 4
let maxdec = 9
let imid = vector(nseg * maxdec)
let istar = vector(nseg)
let clipped = 0
let faults = 0
let step = 0
let last = 0
let move = 0

* The decisions, read back where each was taken: CMP must hold its level over the window, and each
* move of the held level must be the search's step, in the direction of the decision, to 30 % of
* the step. The hold carries Newton's tolerance (reltol 1e-3 of its level, up to 0.2 % of the window
* over a search), so the record holds the level that the circuit held. The second orientation
* starts at the mirror of the first one's held flip point, and a search of it that ends at the edge
* of its window is a fault as well. A disagreement writes a line that the measurement refuses.
let s = 0
while s < nseg
  let centre = 0
  if centred[s] > 0
    let before = s - 1
    let centre = -istar[before]
  end
  let k = 0
  while k < ndec[s]
    let k = k + 1
    let tfall = t0[s] + (nset[s] + k) * tdec[s] - 5e-9
    let tw0 = tfall - 2e-08
    let tw1 = tfall - 1e-09
    meas tran cstart find v(cmp) at=$&tw0
    meas tran cend find v(cmp) at=$&tw1
    meas tran held find v(injb) at=$&tw0
    let level = held * 1e-6
    let imid[s * maxdec + k - 1] = level
    if abs(cstart - cend) > 0.1 * vlogic
      let faults = faults + 1
    end
    if k = 1
      if abs(level - centre) > 0.3 * half[s] * ilsb[s] / 2 ^ ndec[s]
        let faults = faults + 1
      end
    else
      if abs(level - last - move) > 0.3 * step
        let faults = faults + 1
      end
    end
    let step = half[s] * ilsb[s] / 2 ^ k
    if cend > 0.5 * vlogic
      let move = -step
      echo "$&s $&level 1" >> sense_record.txt
    else
      let move = step
      echo "$&s $&level 0" >> sense_record.txt
    end
    let last = level
  end
  * the flip point as held after the last decision
  let th = t0[s] + nper[s] * tdec[s] - 70e-9
  meas tran heldflip find v(injb) at=$&th
  let istar[s] = heldflip * 1e-6
  if abs(heldflip * 1e-6 - last - move) > 0.3 * step
    let faults = faults + 1
  end
  * a search that never turned back ends (1 - 2^-n) of its half-width from its centre, the next
  * held level in 2^-(n-1) less
  if abs(istar[s] - centre) > (1 - 2 ^ (1 - ndec[s])) * half[s] * ilsb[s]
    let clipped = clipped + 1
    if centred[s] > 0
      let faults = faults + 1
    end
  end
  let s = s + 1
end
if faults > 0
  echo "bisection broke: $&faults decisions unsettled, levels off or centred searches clipped" >> sense_record.txt
end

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
  let rsense = (vsecond - vfirst) / (imid[sa * maxdec + 1] - imid[sa * maxdec])
  if c = 0
    let rfirst = rsense
  end
  echo "$&sa $&sb $&vstara $&vstarb $&rsense" >> sense_levels.txt
  let c = c + 1
end

let noise_mv = onz * rfirst * 1e-6 / hinj * 1e3
let clipped_searches = clipped
print noise_mv clipped_searches
rusage time totiter
.endc
.end
