"""trip: peak differential amplitude at which the calibration loop trips on the tank's own waveform."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jewel_tank import measure  # noqa: E402
from jewel_tank.ngspice import run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# band, capcode and vtune of each region
CONDITIONS = {4.0: (0, 4, 0.6), 5.0: (1, 5, 0.9)}

# tank run: a 10 ps step reads the amplitudes up to 1 % high at 5 GHz, but moves their ratio by
# less than 0.1 %
CODE_STEP_NS = 7.0
STOP_NS = 16.0
WINDOWS_NS = ((4.5, 7.0), (13.0, 16.0))
TANK_STEP_PS = 10
HARMONICS = 6
TARGET_V = 0.62
SEARCH_V = (0.35, 0.95)

# the references hold the comparator in reset until 30 ns, because det needs that long to come
# within 0.2 mV of its final value at ss_hot. The comparator output crosses mid-rail about 1 ns
# after the release at ss_hot, even a few tenths of a millivolt from the trip, and holds until
# the logic reads it 15.6 ns later, so each run stops 2 ns after the release.
RELEASE_NS = 30.0
LEAD_NS = 0.5
DECIDE_NS = 2.0

# det stays within 0.05 mV of a 10 ps run at a 12 ps step, but moves by 0.5 mV at 17 ps
SEARCH_STEP_PS = 12

# search in volts of peak differential amplitude, where det rises about 0.62 V per volt
DETECTOR_GAIN = 0.62
REFERENCE_GAP_V = 0.010
RESOLUTION_V = 0.0006
MOST_STEPS = 14

TANK_DECK = """\
trip tank: band {band}, capacitor code {capcode}, tuning {vtune} V, tail code 0 then 1
.include {header}
.include {netlist}
.param vdd={vdd} band={band} capcode={capcode} vtune={vtune} kick_ns=1
.option num_threads=1 klu
.include {root}/spice/jewel_tank.spice
.include {root}/spice/transformer.spice
.include {root}/benches/lib/divider_load.spice
.include {root}/benches/lib/harness.spice
* osc_on high at the operating point, so the filtered dac gate lines start settled
vosc_on osc_on_drive 0 {{vdd}}
vt0 t0_drive 0 pwl(0 0 {step}n 0 {step_end}n {{vdd}})
vt1 t1_drive 0 0
vt2 t2_drive 0 0
vt3 t3_drive 0 0
* kick of about 0.3 V, so both codes settle within the run
ikick xdut.p1 xdut.n1 pulse(0 5m 0.5n 20p 20p 60p 1)
.control
save v(xdut.p1) v(xdut.n1) v(xdut.vbn)
tran {tank_step}p {stop}n 0 {tank_step}p
set wr_singlescale
wrdata tank.txt v(xdut.p1) v(xdut.n1) v(xdut.vbn)
shell sh {root}/scripts/ngspice_cpu.sh
.endc
.end
"""

SEARCH_CIRCUIT = """\
.include {header}
.include {netlist}
.param vdd={vdd} vtarget={vtarget} level={level:.6f}
.option num_threads=1 reltol=1e-4

vsupply vdd 0 {{vdd}}
vbias_source vbias_ref 0 1.2
rbias_source vbias_ref vbias 200
vtarget_source vtarget_ref 0 {{vtarget}}
rtarget_source vtarget_ref vtarget 200
vbn_source vbn 0 {vbn:.6f}

* the tank waveform as a harmonic series, because a pwl copy puts a breakpoint on every sample
vscale scale 0 {{level}}
btank_p inp 0 v={mean_p:.6f}+v(scale)*({wave_p})
btank_n inn 0 v={mean_n:.6f}+v(scale)*({wave_n})

vclock_source clock_ref 0 pwl({clock})
rclock_source clock_ref clock 50
xclock_buffer clock 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

xdetector vdd 0 inp inn vbias vtarget vbn det rep peak_detector
xcomparator vdd 0 clk det rep above strongarm
xload above 0 0 vdd vdd above_load sky130_fd_sc_hd__buf_2
"""

# two runs from the operating point, each read a whole number of periods into the run,
# just before the release
REFERENCE_DECK = """\
trip references: detector and comparator on the tank waveform of tail code {code}
{circuit}
.control
save v(above) v(det) v(rep) {states}
let half = 0.5 * {vdd}
* declared before the first run, so that destroy all keeps it
let second = {level:.6f}
tran {step}p {end:.4f}n 0 {step}p
meas tran decision find v(above) at={stop:.4f}n
meas tran det_v avg v(det) from={average:.4f}n to={release:.4f}n
meas tran rep_v avg v(rep) from={average:.4f}n to={release:.4f}n
{measures_0}
echo "reference 0 scale {level:.6f} above $&decision det $&det_v rep $&rep_v"

* the second run goes past the predicted trip, on the side that the first decision gives
let second = {level:.6f} + (rep_v - det_v) / {gain:.6f}
if decision > half
  if second > {level:.6f}
    let second = {level:.6f}
  end
  let second = second - {gap:.6f}
else
  if second < {level:.6f}
    let second = {level:.6f}
  end
  let second = second + {gap:.6f}
end
destroy all
alterparam level=$&second
reset
save v(above) v(det) v(rep) {states}
tran {step}p {end:.4f}n 0 {step}p
meas tran decision find v(above) at={stop:.4f}n
meas tran det_v avg v(det) from={average:.4f}n to={release:.4f}n
meas tran rep_v avg v(rep) from={average:.4f}n to={release:.4f}n
{measures_1}
echo "reference 1 scale $&second above $&decision det $&det_v rep $&rep_v"
shell sh {root}/scripts/ngspice_cpu.sh
.endc
.end
"""

# every further run starts from the detector state that the references give at its scale,
# so the comparator can be released within the first few periods
BISECTION_DECK = """\
trip bisection: detector and comparator on the tank waveform of tail code {code}
{circuit}
.ic {states}
.control
let half = 0.5 * {vdd}
let low = {low:.6f}
let high = {high:.6f}
let low_known = {low_known}
let high_known = {high_known}
let span = {span:.6f}
let bottom = {bottom:.6f}
let top = {top:.6f}
let trial = 0
let probe = 0
let count = 0
while count < {most}
  if high_known = 0
    let trial = 2
    let probe = high
  else
    if low_known = 0
      let trial = 1
      let probe = low
    else
      if high - low < {resolution:.6f}
        break
      end
      let trial = 0
      let probe = 0.5 * (low + high)
    end
  end
  alterparam level=$&probe
  reset
  save v(above) v(det) v(rep)
  tran {step}p {end:.4f}n 0 {step}p
  meas tran decision find v(above) at={stop:.4f}n
  meas tran det_v avg v(det) from={average:.4f}n to={release:.4f}n
  meas tran rep_v avg v(rep) from={average:.4f}n to={release:.4f}n
  echo "step $&count scale $&probe above $&decision det $&det_v rep $&rep_v"
  if decision > half
    if trial = 1
      if low le bottom
        break
      end
      let high = low
      let high_known = 1
      let low = low - span
      let span = 2 * span
      if low lt bottom
        let low = bottom
      end
    else
      let high = probe
      let high_known = 1
    end
  else
    if trial = 2
      if high ge top
        break
      end
      let low = high
      let low_known = 1
      let high = high + span
      let span = 2 * span
      if high gt top
        let high = top
      end
    else
      let low = probe
      let low_known = 1
    end
  end
  let count = count + 1
  destroy all
end
echo "result $&low $&high $&low_known $&high_known"
shell sh {root}/scripts/ngspice_cpu.sh
.endc
.end
"""


class Bench:
    def __init__(self):
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.fghz = float(os.environ.get("SIGNOFF_FGHZ", "4.0"))
        if self.fghz not in CONDITIONS:
            raise RuntimeError(f"no condition for fghz = {self.fghz}")
        self.band, self.capcode, self.vtune = CONDITIONS[self.fghz]

    def ngspice(self, name, text):
        return run_deck(self.folder, name, text)

    def tank(self):
        log = self.ngspice("tank", TANK_DECK.format(
            header=self.header, netlist=self.netlist, root=ROOT, vdd=self.vdd,
            band=self.band, capcode=self.capcode, vtune=self.vtune,
            step=CODE_STEP_NS, step_end=CODE_STEP_NS + 0.1, stop=STOP_NS, tank_step=TANK_STEP_PS))
        data = np.loadtxt(self.folder / "tank.txt")
        if data[-1, 0] < STOP_NS * 1e-9 * 0.999:
            raise RuntimeError("tank run ended early, see tank.log")

        # nodes of the detector, from the operating point table of the tank run
        nodes = re.findall(r"^xdut\.xdetector\.(\S+)\s+\S+\s*$", log, re.M)
        if not nodes:
            raise RuntimeError("no detector nodes in tank.log")
        return data, [f"xdetector.{node}" for node in nodes] + ["det", "rep"]

    def decided(self, value, name):
        if abs(value - 0.5 * self.vdd) < 0.25 * self.vdd:
            raise RuntimeError(f"the comparator had not decided at the end of a run, "
                               f"see {name}.log")
        return value > 0.5 * self.vdd

    def search(self, data, code, vtarget, nodes):
        time, p1, n1, vbn = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
        start, stop = (w * 1e-9 for w in WINDOWS_NS[code])
        inside = (time >= start) & (time <= stop)

        # harmonic series over the whole cycles between the first and last rising crossings
        t, p, n = time[inside], p1[inside], n1[inside]
        swing = p - n
        crossings = np.flatnonzero((swing[:-1] < 0) & (swing[1:] >= 0)) + 1
        edges = [t[k - 1] - swing[k - 1] * (t[k] - t[k - 1]) / (swing[k] - swing[k - 1])
                 for k in (crossings[0], crossings[-1])]
        cycles = len(crossings) - 1
        omega = 2 * np.pi * cycles / (edges[1] - edges[0])
        chosen = (t >= edges[0]) & (t <= edges[1])
        t, p, n = t[chosen] - edges[0], p[chosen], n[chosen]
        columns = [np.ones_like(t)]
        for k in range(1, HARMONICS + 1):
            columns += [np.cos(k * omega * t), np.sin(k * omega * t)]
        basis = np.stack(columns, axis=1)

        fit_p, fit_n = (np.linalg.lstsq(basis, v, rcond=None)[0] for v in (p, n))

        def series(fit):
            terms = []
            for k in range(1, HARMONICS + 1):
                terms.append(f"{fit[2 * k - 1]:+.6f}*cos({k * omega:.6e}*time)")
                terms.append(f"{fit[2 * k]:+.6f}*sin({k * omega:.6e}*time)")
            return "\n+ ".join(terms)

        # amplitude of the series itself, which the scale multiplies
        phase = np.linspace(0, 2 * np.pi, 4001)
        dense = np.stack([np.ones_like(phase)] + [f(k * phase) for k in range(1, HARMONICS + 1)
                                                  for f in (np.cos, np.sin)], axis=1)
        swing = dense @ (fit_p - fit_n)
        amplitude = 0.5 * float(np.max(swing) - np.min(swing))

        capture, lead = timing(2 * np.pi / omega * 1e9)

        def circuit(level, clock):
            return SEARCH_CIRCUIT.format(
                header=self.header, netlist=self.netlist, vdd=self.vdd, vtarget=vtarget,
                level=level, vbn=float(np.mean(vbn[inside])), wave_p=series(fit_p),
                wave_n=series(fit_n), mean_p=fit_p[0], mean_n=fit_n[0], clock=clock)

        # references
        first = TARGET_V / amplitude
        name = f"references_{code}"
        clock = f"0 {{vdd}} {capture:.4f}n {{vdd}} {RELEASE_NS}n {{vdd}} {RELEASE_NS + 0.1}n 0"
        measures = [[f"meas tran {tag}{k} find v({node}) at={capture:.4f}n"
                     for k, node in enumerate(nodes)] for tag in "ab"]
        log = self.ngspice(name, REFERENCE_DECK.format(
            root=ROOT, code=code, circuit=circuit(first, clock), vdd=self.vdd, level=first,
            states=" ".join(f"v({node})" for node in nodes),
            step=SEARCH_STEP_PS, stop=RELEASE_NS + DECIDE_NS, end=RELEASE_NS + DECIDE_NS + 0.05,
            release=RELEASE_NS,
            average=RELEASE_NS - 1.0,
            measures_0="\n".join(measures[0]), measures_1="\n".join(measures[1]),
            gain=DETECTOR_GAIN * amplitude, gap=REFERENCE_GAP_V / amplitude))
        references = runs(log, "reference", name)
        values = dict(re.findall(r"^([ab]\d+)\s*=\s*(\S+)", log, re.M))
        if len(references) != 2 or len(values) != 2 * len(nodes):
            raise RuntimeError(f"{name} stopped early, see {name}.log")
        scales = [reference[0] for reference in references]
        decisions = [self.decided(reference[1], name) for reference in references]
        states = [np.array([float(values[f"{tag}{k}"]) for k in range(len(nodes))]) for tag in "ab"]

        # bracket of the references, with an end still to be tried where both decisions agree
        span = 2 * REFERENCE_GAP_V / amplitude
        bottom, top = (v / amplitude for v in SEARCH_V)
        if decisions[0] != decisions[1]:
            low, high = scales[decisions.index(False)], scales[decisions.index(True)]
            known = (1, 1)
        elif decisions[0]:
            high = min(scales)
            low, known = max(high - span, bottom), (0, 1)
        else:
            low = max(scales)
            high, known = min(low + span, top), (1, 0)

        # bisection
        slope = (states[1] - states[0]) / (scales[1] - scales[0])
        base = states[0] - slope * scales[0]
        name = f"bisection_{code}"
        clock = f"0 {{vdd}} {lead:.4f}n {{vdd}} {lead + 0.1:.4f}n 0"
        log = self.ngspice(name, BISECTION_DECK.format(
            root=ROOT, code=code, circuit=circuit(0.5 * (low + high), clock), vdd=self.vdd,
            states="\n+ ".join(f"v({node})={{{b:.9g}{s:+.9g}*level}}"
                               for node, b, s in zip(nodes, base, slope)),
            low=low, high=high, low_known=known[0], high_known=known[1], span=span,
            bottom=bottom, top=top, most=MOST_STEPS, resolution=RESOLUTION_V / amplitude,
            step=SEARCH_STEP_PS, stop=lead + DECIDE_NS, end=lead + DECIDE_NS + 0.05, release=lead,
            average=max(lead - 1.0, 0.0)))
        steps = runs(log, "step", name)
        result = re.findall(r"^result (\S+) (\S+) (\S+) (\S+)$", log, re.M)
        if not steps or not result:
            raise RuntimeError(f"{name} stopped early, see {name}.log")
        for step in steps:
            self.decided(step[1], name)
        low, high, low_known, high_known = (float(v) for v in result[0])
        if not (low_known and high_known):
            raise RuntimeError(f"the comparator did not flip between {SEARCH_V[0]} and "
                               f"{SEARCH_V[1]} V, see {name}.log")
        if high - low > 1.01 * RESOLUTION_V / amplitude:
            raise RuntimeError(f"the search did not close in {MOST_STEPS} runs, see {name}.log")
        trip = 0.5 * (low + high) * amplitude
        if not SEARCH_V[0] < trip < SEARCH_V[1]:
            raise RuntimeError(f"the trip of {trip:.4f} V is outside {SEARCH_V[0]} to "
                               f"{SEARCH_V[1]} V")
        common_mode = steps[-1][3]
        return trip, common_mode


def timing(period):
    """Capture time of the references and release time of the bisection runs, in ns."""

    # the references read the detector a whole number of periods into the run, just before the
    # release at 30 ns, and each bisection run starts from that phase and is released at the
    # same phase, because the ripple on det moves the decision by about a millivolt
    capture = period * math.floor(RELEASE_NS / period)
    if RELEASE_NS - capture < 0.01:
        capture -= period
    offset = RELEASE_NS - capture
    return capture, offset + period * math.ceil((LEAD_NS - offset) / period)


def runs(log, kind, name):
    """Scale, decision, det and rep of every run that the deck echoed; a failed measure raises."""
    found = []
    for line in log.splitlines():
        if line.startswith(f"{kind} "):
            fields = re.fullmatch(rf"{kind} \S+ scale (\S+) above (\S+) det (\S+) rep (\S+)", line)
            if not fields:
                raise RuntimeError(f"a measure failed in {name}, see {name}.log")
            found.append([float(v) for v in fields.groups()])
    return found


def main():
    bench = Bench()
    data, nodes = bench.tank()
    vtarget = os.environ.get("SIGNOFF_VTARGET") or next(
        line.split("=")[1].split()[0]
        for line in (ROOT / "benches" / "lib" / "harness.spice").read_text().splitlines()
        if line.startswith(".param vtarget="))
    amplitudes = [measure.peak_differential_v(data[:, 0], data[:, 1] - data[:, 2],
                                              w[0] * 1e-9, w[1] * 1e-9) for w in WINDOWS_NS]

    # the waveform nearer the target amplitude keeps the scale, and the ripple's share, close to one
    code = int(np.argmin([abs(a - TARGET_V) for a in amplitudes]))
    trip, common_mode = bench.search(data, code, vtarget, nodes)
    ratio = amplitudes[1] / amplitudes[0]
    print(f"amp_code0_v = {amplitudes[0]:.4f}")
    print(f"amp_code1_v = {amplitudes[1]:.4f}")
    print(f"code_step = {ratio:.4f}")
    print(f"search_code = {code}")
    print(f"trip_cm_v = {common_mode:.4f}")
    print(f"trip_v = {trip:.4f}")
    print(f"trip_top_v = {trip * ratio:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.WaveformError, OSError, ValueError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
