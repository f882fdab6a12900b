#!/usr/bin/env python3
"""Writes benches/sense.sp from the step list below and the control block in benches/sense_control.txt."""

import math
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
combos = sys.argv[1].split(',') if len(sys.argv) > 1 else ['b4lo', 'm8hi']
dest = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, 'benches', 'sense.sp')
NSET, NDEC, NHOLD = 1, 9, 1
WINDOW = 2.0
# The second orientation's flip point lies within twice the raw offset (up to about 0.3 LSB) of the
# mirror of the first one's, so its search starts there, 1 LSB either side, and ends on the same
# step one decision sooner.
WINDOW_B = 1.0
NDEC_B = NDEC - round(math.log2(WINDOW / WINDOW_B))
TDEC = {'lo': 500e-9, 'hi': 200e-9}
ILSB = {'lo': 0.244e-6, 'hi': 0.976e-6}
EDGE = 0.2e-9
# Each decision moves the bench's injected level in a window of TWIN that ends where CMPCLK starts
# to fall, while the latch holds its decision; CMP is read TWEND before the fall as well.
TWIN, TWEND = 20e-9, 1e-9
GHOLD = 5e-3
TSTEP, TMAX = 10e-9, 100e-9
# Period and gain set a paced step of about 45 ps. The pacing lasts while the lower latch node is
# above the floor, and then for about twice the tail.
PACE_PERIOD, PACE_GAIN, PACE_FLOOR, PACE_TAIL = 900e-12, 3e4, 0.15, 150e-12
OPTIONS = "method=gear reltol=1e-3 trtol=10"

# The bias takes microseconds to settle after RANGE changes, so the first search on a new range
# waits 4 us. Quiet periods cost few timepoints.
WAKE = 4e-6

def sets(step):
    if step == 'b4':
        return {5, 22}, set(range(5))
    return {14, 22}, set(range(7))

segs = []
t = 0.0
for c in combos:
    step, rng = c[:-2], c[-2:]
    for o in (0, 1):
        settle = NSET
        if segs and segs[-1]['rng'] != rng:
            settle = max(NSET, math.ceil(WAKE / TDEC[rng] - 1e-6))
        ndec = NDEC_B if o else NDEC
        periods = settle + ndec + NHOLD
        segs.append(dict(combo=c, step=step, rng=rng, o=o, t0=t, T=TDEC[rng], il=ILSB[rng],
                         settle=settle, periods=periods, ndec=ndec, half=WINDOW_B if o else WINDOW,
                         centred=o == 1 and WINDOW_B < WINDOW))
        t += periods * TDEC[rng]
tend = t

# CMPCLK of decision k rises 60 ns and falls 5 ns before the end of its period; the steps of the
# bench's hold change at the rise, and its window ends at the fall.
HIGH = 55e-9

def clock_rise(seg, k):
    return seg['t0'] + (seg['settle'] + k) * seg['T'] - 60e-9

def fmt(x):
    return f"{x * 1e9:.6g}n"

def pwl(levels):
    """levels: list of (t0, value 0/1) per segment; returns pwl text in dvdd units."""
    pts = []
    prev = None
    for t0, v in levels:
        if prev is None:
            pts.append((0.0, v))
        elif v != prev:
            pts.append((t0, prev)); pts.append((t0 + EDGE, v))
        prev = v
    if len(pts) == 1:
        return "{dvdd}" if pts[0][1] else "0"
    body = " ".join(f"{fmt(a)} {'{dvdd}' if b else '0'}" for a, b in pts)
    return f"pwl({body})"

def wrap(prefix, text, width=100):
    words = text.split(); lines = []; cur = prefix
    for wd in words:
        if len(cur) + len(wd) + 1 > width and cur.strip() not in ('', '+'):
            lines.append(cur); cur = "+ " + wd
        else:
            cur = (cur + " " + wd) if cur else wd
    lines.append(cur)
    return lines

out = []
w = out.append
w("* tick-steer trim sense: flip points by bisection in both orientations")
w("* written by scripts/sense_deck.py from benches/sense_control.txt")
w("")
w("* ts_dac is included here, not listed for sign-off, so that its drawn ts_array is simulated")
w(".include $ROOT/spice/ts_dac.spice")
w("")
w("* every operating point starts from the nodesets that make nodesets wrote from this deck's own runs")
w(".include $ROOT/benches/nodesets/sense.ns")
w("")
w("* supplies")
w("VAVDD AVDD 0 {vdd}")
w("VDVDD DVDD 0 {dvdd}")
w("")
w("* reference current from its own fixed rail, 50 Mohm beside it")
w("VREFRAIL REFRAIL 0 3.3")
w("IREF REFRAIL IREF 10u")
w("RREF REFRAIL IREF 50meg")
w("")
w("* isolated outputs")
w("RLP IOUTP 0 500")
w("RLN IOUTN 0 500")
w("CLP IOUTP 0 5p")
w("CLN IOUTN 0 5p")
w("")
w("* mode controls")
w("VTRIM sTRIM 0 {dvdd}")
w("VPD sPD 0 0")
for l in wrap("", "VRANGE sRANGE 0 " + pwl([(s['t0'], s['rng'] == 'lo') for s in segs])):
    w(l)
w("XBTRIM TRIM sTRIM DVDD 0 sg13g2_buf_1")
w("XBPD PD sPD DVDD 0 sg13g2_buf_1")
w("XBRANGE RANGE sRANGE DVDD 0 sg13g2_buf_1")
w("")
w("* one CMPCLK pulse a decision, rising 60 ns and falling 5 ns before the end of its period")
clk = [(0.0, 0)]
gate = [(0.0, 0.0)]
for s in segs:
    for k in range(1, s['ndec'] + 1):
        tr = clock_rise(s, k)
        clk += [(tr, 0), (tr + EDGE, 1), (tr + HIGH, 1), (tr + HIGH + EDGE, 0)]
        gate += [(tr + EDGE, 0.0), (tr + HIGH, 1.0), (tr + HIGH + EDGE, 0.0)]
body = " ".join(f"{fmt(a)} {'{dvdd}' if b else '0'}" for a, b in clk)
for l in wrap("", f"VCLK sCMPCLK 0 pwl({body})"):
    w(l)
w("XBCLK CMPCLK sCMPCLK DVDD 0 sg13g2_buf_1")
w("")
w("* step pacing through the latch's regeneration")
w("* ngspice let the step grow past the latch's regeneration time constant (77 ps against about 60)")
w("* and diverged. The truncation error of a sine and a cosine on two 1 pF capacitors of their own")
w("* holds the step to about 45 ps while CMPCLK is high and the lower of the latch's nodes has not")
w("* yet fallen to 15 % of DVDD, and PACEOPEN keeps it so for a tail that covers the SR flip. A")
w("* fixed 0.5 ns after the rise was too short for a slow decision. The pacing only reads the latch,")
w("* and the gate's corners sit on CMPCLK's, so no breakpoint is added.")
body = " ".join(f"{fmt(a)} {v:g}" for a, v in gate)
for l in wrap("", f"VPACEGATE PACEGATE 0 pwl({body})"):
    w(l)
w("RPACEGATE PACEGATE 0 1meg")
open_latch = f"max(0, min(V(XDAC.XLATCH.VOP), V(XDAC.XLATCH.VON)) / {{dvdd}} - {PACE_FLOOR:g})"
w(f"BPACEOPEN 0 PACEOPEN I = 1e-6 * (100 * max(0, {open_latch} - V(PACEOPEN)) + {open_latch} - V(PACEOPEN))")
w(f"CPACEOPEN PACEOPEN 0 {PACE_TAIL * 1e-6 / 1e-15:.6g}f")
for name, wave in (("SIN", "sin"), ("COS", "cos")):
    w(f"BPACE{name} PACE{name} 0 V = {PACE_GAIN:g} * pwr(max(0, max(V(PACEOPEN), {open_latch})) * V(PACEGATE), 2)"
      f" * {wave}({2 * math.pi:.7g} * time / {PACE_PERIOD:.6g})")
    w(f"CPACE{name} PACE{name} 0 1p")
w("")
w("* steering by segment, one source and buffer for each distinct waveform")
w("* A: source under test and half step on P, reference on N, the rest on DUMP; B swaps P and N")
wave = {}
pin = {}
for i in range(23):
    lp, ln, ld = [], [], []
    for s in segs:
        test, ref = sets(s['step'])
        a, b = (test, ref) if s['o'] == 0 else (ref, test)
        lp.append((s['t0'], i in a)); ln.append((s['t0'], i in b)); ld.append((s['t0'], i not in test | ref))
    for name, lv in (('P', lp), ('N', ln), ('D', ld)):
        text = pwl(lv)
        if text not in wave:
            wave[text] = f"W{len(wave)}"
        pin[f"{name}{i}"] = wave[text]
for text, net in wave.items():
    for l in wrap("", f"V{net} s{net} 0 {text}"):
        w(l)
    w(f"XB{net} {net} s{net} DVDD 0 sg13g2_buf_1")
w("")
w("* every trim code at 8, one buffer a level")
w("VCLO sCLO 0 0")
w("VCHI sCHI 0 {dvdd}")
w("XBCLO CLO sCLO DVDD 0 sg13g2_buf_1")
w("XBCHI CHI sCHI DVDD 0 sg13g2_buf_1")
w("")
w("* DAC in trim mode")
ports = " ".join([pin[f"P{i}"] for i in range(23)] + [pin[f"N{i}"] for i in range(23)] + [pin[f"D{i}"] for i in range(23)]
                 + [("CHI" if j % 4 == 3 else "CLO") for j in range(68)])
for l in wrap("", "XDAC AVDD DVDD 0 IREF IOUTP IOUTN RANGE PD TRIM CMPCLK CMP " + ports + " ts_dac"):
    w(l)
w("XBCMP CMPL CMP DVDD 0 sg13g2_buf_1")
w("")
w("* The bisection, run by the bench in the circuit so that the transient never stops. Segment s")
w("* holds its injected level on As, which starts at 0. In the window before each CMPCLK fall, VCs")
w("* rises from 0 to 1 and back, and while it is above 0.5, Ms settles to As less the search's next")
w("* step (VSTPs) when CMP=1 (less on P), or plus it when CMP=0; while VCs is below 0.5, As follows")
w("* Ms. The two never conduct together, and each settles through at least 25 time constants; what")
w("* is left is Newton's tolerance on the largest steps. VSTPs changes at the CMPCLK rise, before its")
w("* window. GATEs passes As to INJB during its segment. RMs gives the pair a DC path (a 1 s time")
w("* constant against a segment of a few us). The second orientation starts at the mirror of the")
w("* first one's held flip point, which its Ms takes from the first As while VIs is high, just before")
w("* the segment starts. Every node here that only a source drives has 1 Mohm to ground, since KLU")
w("* cannot place a nodeset on a node without a diagonal entry.")
for n, sg in enumerate(segs):
    cpts = [(0.0, 0.0)]
    span = sg['half'] * sg['il'] * 1e6
    spts = [(0.0, span / 2)]
    for k in range(1, sg['ndec'] + 1):
        tr = clock_rise(sg, k)
        fall = tr + HIGH
        if k > 1:
            spts += [(tr, span / 2 ** (k - 1)), (tr + EDGE, span / 2 ** k)]
        cpts += [(fall - TWIN, 0.0), (fall - TWIN / 2, 1.0), (fall, 0.0)]
    for name, pts in ((f"VSTP{n} STP{n}", spts), (f"VC{n} C{n}", cpts)):
        body = " ".join(f"{fmt(t)} {v:.6g}" for t, v in pts)
        for l in wrap("", f"{name} 0 pwl({body})"):
            w(l)
        w(f"R{name.split()[1]} {name.split()[1]} 0 1meg")
    centre = ""
    if sg['centred']:
        end = sg['t0']
        body = " ".join(f"{fmt(t)} {v:g}" for t, v in ((0.0, 0), (end - 2 * TWIN, 0), (end - 1.5 * TWIN, 1),
                                                          (end - TWIN, 0)))
        w(f"VI{n} I{n} 0 pwl({body})")
        w(f"RI{n} I{n} 0 1meg")
        centre = f" + {GHOLD:g} * max(0, 2 * V(I{n}) - 1) * (-V(A{n - 1}) - V(M{n}))"
    w(f"BM{n} 0 M{n} I = {GHOLD:g} * max(0, 2 * V(C{n}) - 1) * (V(A{n}) + V(STP{n}) * (1 - 2 * V(CMP) / {{dvdd}}) - V(M{n}))"
      + centre)
    w(f"CM{n} M{n} 0 1p")
    w(f"RM{n} M{n} 0 1e12")
    w(f"BA{n} 0 A{n} I = {GHOLD:g} * max(0, 1 - 2 * V(C{n})) * (V(M{n}) - V(A{n}))")
    w(f"CA{n} A{n} 0 1p")
    levels = [(x['t0'], m == n) for m, x in enumerate(segs)]
    for l in wrap("", f"VGATE{n} GATE{n} 0 " + pwl(levels).replace("{dvdd}", "1")):
        w(l)
    w(f"RGATE{n} GATE{n} 0 1meg")
w("BINJ INJB 0 V = " + " + ".join(f"V(A{n}) * V(GATE{n})" for n in range(len(segs))))
w("RINJB INJB 0 1meg")
w("")
w("* current injected at the P sense node, 1 uA per volt of INJC, with a 1 ns edge; VINJ is the")
w("* input of the noise analysis")
w("VINJ INJC INJB dc 0 ac 1")
w("RINJ INJC INJF 1k")
w("CINJ INJF 0 1p")
w("GINJ 0 XDAC.OUTP_I INJF 0 1u")
w("")
w("* trtol 10: at 30, a CMPCLK rise stopped one sample with 'timestep too small', and with 40 Newton")
w("* iterations a time point (itl4) it ran through but err_mv moved by up to 0.17 mV at fast. reltol")
w("* 1e-3 and 9 decisions a search moved err_mv by at most 0.036 mV against the 1 mV limit (figures")
w("* before and after in the design notes).")
w(".options " + OPTIONS)
w("")
ctl = open(os.path.join(ROOT, 'benches', 'sense_control.txt')).read()
seg_t0 = " ".join(f"{s['t0']:.6g}" for s in segs)
seg_T = " ".join(f"{s['T']:.6g}" for s in segs)
seg_il = " ".join(f"{s['il']:.6g}" for s in segs)
ctl = ctl.replace('@T0@', seg_t0).replace('@TDEC@', seg_T).replace('@ILSB@', seg_il)
ctl = ctl.replace('@NSEG@', str(len(segs))).replace('@TEND@', f"{tend:.6g}")
ctl = ctl.replace('@NAMES@', " ".join(combos))
ctl = ctl.replace('@NSET@', " ".join(str(s['settle']) for s in segs)).replace('@NDEC@', " ".join(str(s['ndec']) for s in segs))
ctl = ctl.replace('@HALF@', " ".join(f"{s['half']:g}" for s in segs)).replace('@MAXDEC@', str(NDEC))
ctl = ctl.replace('@CENTRED@', " ".join(str(int(s['centred'])) for s in segs))
ctl = ctl.replace('@NPER@', " ".join(str(s['periods']) for s in segs))
ctl = ctl.replace('@TWIN@', f"{TWIN:.6g}").replace('@TWEND@', f"{TWEND:.6g}")
ctl = ctl.replace('@TSTEP@', f"{TSTEP:.6g}").replace('@TMAX@', f"{TMAX:.6g}")
w(ctl.rstrip())
w(".end")
open(dest, 'w').write("\n".join(out) + "\n")
