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

# the first reference holds the comparator in reset until 30 ns, because det needs that long to
# come within 0.2 mV of its final value at ss_hot. The second starts from the first one's state,
# 10 to 20 mV of det away, and is released after 20 ns, which gives the same trip as 30 ns within
# 0.1 mV (12 ns moves it by 0.7 mV). The comparator output crosses mid-rail about 1 ns after the
# release at ss_hot, even a few tenths of a millivolt from the trip, and holds until the logic
# reads it 15.6 ns later, so each run stops 2 ns after the release.
RELEASE_NS = 30.0
SECOND_NS = 20.0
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
.include {root}/benches/lib/dac_lines.spice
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
.param vdd={vdd} vtarget={vtarget} level={level:.6f} capture={capture:.4f} release={release:.4f}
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

* the clock's corner at the capture puts a time point there, because find interpolates linearly
vclock_source clock_ref 0 pwl(0 {{vdd}} {{capture*1e-9}} {{vdd}} {{release*1e-9}} {{vdd}}
+ {{release*1e-9+1e-10}} 0)
rclock_source clock_ref clock 50
xclock_buffer clock 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

xdetector vdd 0 inp inn vbias vtarget vbn det rep peak_detector
xcomparator vdd 0 clk det rep above strongarm
xload above 0 0 vdd vdd above_load sky130_fd_sc_hd__buf_2
"""

# every run starts from a detector state that is linear in the scale: the operating point for
# the first reference, the first reference's state for the second, and the line through both
# references for the bisection, so the comparator can be released within the first few periods
SEARCH_DECK = """\
trip search: detector and comparator on the tank waveform of tail code {code}
{circuit}
.param {parameters}
.ic {states}
.control
* declared before the first run, so that destroy all keeps them
let half = 0.5 * {vdd}
let scale0 = {level:.6f}
let scale1 = {level:.6f}
let above0 = 0
let above1 = 0
{declarations}
let low = 0
let high = 0
let low_known = 1
let high_known = 1
let span = {span:.6f}
let bottom = {bottom:.6f}
let top = {top:.6f}
let trial = 0
let probe = 0
let count = 0

* first reference, from the operating point of the search circuit, which .ic does not touch
op
{operating}
destroy all
{restarts}
reset
save v(above) v(det) v(rep) {saves}
tran {step}p {end_0:.4f}n 0 {step}p
meas tran decision find v(above) at={stop_0:.4f}n
meas tran det_v avg v(det) from={average_0:.4f}n to={release_0:.4f}n
meas tran rep_v avg v(rep) from={average_0:.4f}n to={release_0:.4f}n
{captures_0}
echo "reference 0 scale $&scale0 above $&decision det $&det_v rep $&rep_v"
let above0 = decision

* the second reference goes past the predicted trip, on the side that the first decision gives
let scale1 = scale0 + (rep_v - det_v) / {gain:.6f}
if above0 > half
  if scale1 > scale0
    let scale1 = scale0
  end
  let scale1 = scale1 - {gap:.6f}
else
  if scale1 < scale0
    let scale1 = scale0
  end
  let scale1 = scale1 + {gap:.6f}
end
destroy all
alterparam level=$&scale1
alterparam capture={capture_1:.4f}
alterparam release={release_1:.4f}
{restarts}
reset
save v(above) v(det) v(rep) {saves}
tran {step}p {end_1:.4f}n 0 {step}p
meas tran decision find v(above) at={stop_1:.4f}n
meas tran det_v avg v(det) from={average_1:.4f}n to={release_1:.4f}n
meas tran rep_v avg v(rep) from={average_1:.4f}n to={release_1:.4f}n
{captures_1}
echo "reference 1 scale $&scale1 above $&decision det $&det_v rep $&rep_v"
let above1 = decision
destroy all

* bracket of the references, with an end still to be tried where both decisions agree
if above0 > half
  if above1 > half
    let high = scale0
    if scale1 < scale0
      let high = scale1
    end
    let low = high - span
    if low < bottom
      let low = bottom
    end
    let low_known = 0
  else
    let low = scale1
    let high = scale0
  end
else
  if above1 > half
    let low = scale0
    let high = scale1
  else
    let low = scale0
    if scale1 > scale0
      let low = scale1
    end
    let high = low + span
    if high > top
      let high = top
    end
    let high_known = 0
  end
end

* bisection from the line through the two reference states
{lines}
alterparam capture={half_lead:.4f}
alterparam release={lead:.4f}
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
  meas tran det_v avg v(det) from={average:.4f}n to={lead:.4f}n
  meas tran rep_v avg v(rep) from={average:.4f}n to={lead:.4f}n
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

        capture, second, lead = timing(2 * np.pi / omega * 1e9)
        second_capture = capture - (RELEASE_NS - second)
        first = TARGET_V / amplitude
        count = range(len(nodes))
        circuit = SEARCH_CIRCUIT.format(
            header=self.header, netlist=self.netlist, vdd=self.vdd, vtarget=vtarget,
            level=first, capture=capture, release=RELEASE_NS, vbn=float(np.mean(vbn[inside])),
            wave_p=series(fit_p), wave_n=series(fit_n), mean_p=fit_p[0], mean_n=fit_n[0])
        name = f"search_{code}"
        log = self.ngspice(name, SEARCH_DECK.format(
            code=code, circuit=circuit, vdd=self.vdd, level=first, root=ROOT,
            parameters="\n+ ".join(f"start{k}=0 slope{k}=0" for k in count),
            states="\n+ ".join(f"v({node})={{start{k}+slope{k}*level}}"
                               for k, node in zip(count, nodes)),
            saves=" ".join(f"v({node})" for node in nodes),
            declarations="\n".join(f"let first{k} = 0\nlet second{k} = 0" for k in count),
            captures_0="\n".join(f"meas tran state{k} find v({node}) at={capture:.4f}n\n"
                                 f"let first{k} = state{k}" for k, node in zip(count, nodes)),
            captures_1="\n".join(f"meas tran state{k} find v({node}) at={second_capture:.4f}n\n"
                                 f"let second{k} = state{k}" for k, node in zip(count, nodes)),
            operating="\n".join(f"let first{k} = v({node})" for k, node in zip(count, nodes)),
            restarts="\n".join(f"alterparam start{k}=$&first{k}" for k in count),
            lines="\n".join(f"let second{k} = (second{k} - first{k}) / (scale1 - scale0)\n"
                            f"let first{k} = first{k} - second{k} * scale0\n"
                            f"alterparam start{k}=$&first{k}\n"
                            f"alterparam slope{k}=$&second{k}" for k in count),
            step=SEARCH_STEP_PS,
            release_0=RELEASE_NS, stop_0=RELEASE_NS + DECIDE_NS,
            end_0=RELEASE_NS + DECIDE_NS + 0.05, average_0=RELEASE_NS - 1.0,
            capture_1=second_capture, release_1=second, stop_1=second + DECIDE_NS,
            end_1=second + DECIDE_NS + 0.05, average_1=second - 1.0,
            gain=DETECTOR_GAIN * amplitude, gap=REFERENCE_GAP_V / amplitude,
            span=2 * REFERENCE_GAP_V / amplitude, bottom=SEARCH_V[0] / amplitude,
            top=SEARCH_V[1] / amplitude, most=MOST_STEPS, resolution=RESOLUTION_V / amplitude,
            half_lead=0.5 * lead, lead=lead, stop=lead + DECIDE_NS, end=lead + DECIDE_NS + 0.05,
            average=max(lead - 1.0, 0.0)))

        references = runs(log, "reference", name)
        steps = runs(log, "step", name)
        result = re.findall(r"^result (\S+) (\S+) (\S+) (\S+)$", log, re.M)
        if len(references) != 2 or not steps or not result:
            raise RuntimeError(f"{name} stopped early, see {name}.log")
        for run in references + steps:
            self.decided(run[1], name)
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
    """Capture and release of the first reference, release of the second, and release of the
    bisection runs, in ns."""

    # the references read the detector a whole number of periods into the run, just before their
    # release, and each bisection run starts from that phase and is released at the same phase,
    # because the ripple on det moves the decision by about a millivolt
    capture = period * math.floor(RELEASE_NS / period)
    if RELEASE_NS - capture < 0.01:
        capture -= period
    offset = RELEASE_NS - capture
    second = RELEASE_NS - period * round((RELEASE_NS - SECOND_NS) / period)
    return capture, second, offset + period * math.ceil((LEAD_NS - offset) / period)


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
