"""model: the Python model of jewel-tank on block runs at one corner, against transistor runs.

Phase noise is a Leeson estimate. ngspice has no periodic noise analysis, so
the noise of the oscillating core is taken from .noise at an operating point.
"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jewel_tank import measure, model, post  # noqa: E402
from jewel_tank.ngspice import run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# operating points
MID_CAPCODE = 8
MID_TUNE_V = 0.9
NOISE_GHZ = 5.0
TABLE_POINTS = ((0, 4.0), (1, 5.0))
CURVE_TUNES = (0.3, 0.9, 1.5)
TUNE_STEP_V = 0.1
TUNE_RANGE_V = (0.3, 1.5)
CODE_GUESS = 4

# block runs
BANK_SPAN_HZ = (3.0e9, 6.5e9, 36)
VARACTOR_TUNES = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5)
VARACTOR_AMPLITUDES = (0.05, 0.4, 0.8, 1.2)
VARACTOR_HZ = 4.5e9
CORE_AMPLITUDES = (0.62, 1.0)
# the core is driven on either side of each band's mode shape; the low band's
# passive secondary swings about three quarters of the primary and lags it
CORE_RATIOS = {0: (0.6, 0.9), 1: (-0.9, -1.1)}
CORE_SHIFT_DEG = {0: -20.0, 1: 0.0}
CORE_TAILCODE = 4
CORE_GUESS_F = 0.2e-12
DRIVE_NS = 3.5
TAIL_HOLD_V = 0.75
OFFSETS = "dec 10 10k 10meg"

HEAD = """\
{title}
.include {header}
.include {netlist}
.param vdd={vdd}
.option num_threads=1
vsupply vdd 0 {{vdd}}
"""

BANK_DECK = HEAD + """\
vhigh high 0 {{vdd}}
vlow low 0 0
{banks}
.control
ac lin {points} {start} {stop}
{admittances}
set wr_singlescale
wrdata bank.txt {vectors}
shell sh {root}/scripts/ngspice_cpu.sh
.endc
.end
"""

BANK_LINES = """\
xbank{code} p{code} n{code} {pins} vdd 0 cap_bank
vp{code} p{code} 0 dc {{vdd}} ac 0.5
vn{code} n{code} 0 dc {{vdd}} ac 0.5 180
"""

VARACTOR_DECK = HEAD + """\
.param amplitude=0.4 tune=0.9 fdrive={frequency}
vbias_source vbias_ref 0 1.2
rbias_source vbias_ref vbias 200
vtune_source vtune_ref 0 {{tune}}
rtune_source vtune_ref vtune 1k
xvaractor p n vtune vbias 0 varactor_pair
vp p 0 dc {{vdd}} sin({{vdd}} {{amplitude/2}} {{fdrive}})
vn n 0 dc {{vdd}} sin({{vdd}} {{-amplitude/2}} {{fdrive}})
.control
set wr_singlescale
foreach tune {tunes}
  foreach amplitude {amplitudes}
    alterparam tune=$tune
    alterparam amplitude=$amplitude
    reset
    tran 2p 3n 0 2p
    wrdata varactor_{{$tune}}_{{$amplitude}}.txt i(vp) i(vn)
    destroy all
  end
end
shell sh {root}/scripts/ngspice_cpu.sh
.endc
.end
"""

# band and code pins, decoded into the tail DAC's lines as the logic does
DAC_PINS = """\
vband band 0 {{band * vdd}}
vc2 c2 0 {{vdd * (floor(capcode / 4) - 2 * floor(capcode / 8))}}
vc3 c3 0 {{vdd * floor(capcode / 8)}}
vosc_on osc_on_drive 0 {{vdd}}
vt0 t0_drive 0 {{vdd * (tailcode - 2 * floor(tailcode / 2))}}
vt1 t1_drive 0 {{vdd * (floor(tailcode / 2) - 2 * floor(tailcode / 4))}}
vt2 t2_drive 0 {{vdd * (floor(tailcode / 4) - 2 * floor(tailcode / 8))}}
vt3 t3_drive 0 {{vdd * floor(tailcode / 8)}}
.include {root}/benches/lib/dac_lines.spice
xdac vdd 0 iref base1 base2 extra1 code1_0 code1_1 code1_2 code1_3 code2_0 code2_1 code2_2 code2_3
+ bypass bypass_n tail1 tail2 vbn tail_dac
"""

# everything on the windings but the transformer, banks and varactors, as the top places it
CORE_CIRCUIT = """\
.include {root}/benches/lib/divider_load.spice
.param band={band} capcode={capcode} tailcode={tailcode}
vbench vdd_bench 0 {{vdd}}
iiref vdd_bench iref 20u
vbias_source vbias_ref 0 1.2
rbias_source vbias_ref vbias 200
vtarget_source vtarget_ref 0 0.75
rtarget_source vtarget_ref vtarget 200
vclock clk 0 0
xcore p1 n1 p2 n2 core_tail1 core_tail2 band vdd 0 vco_core
vtail1 core_tail1 tail1 0
vtail2 core_tail2 tail2 0
""" + DAC_PINS + """\
xdetector vdd 0 p1 n1 vbias vtarget vbn det rep peak_detector
xcomparator vdd 0 clk det rep above strongarm
xbuffer vdd 0 p1 n1 vbn outp outn output_buffer
xdivider outp outn vdd_bench 0 divider_load
"""

CORE_DECK = HEAD + CORE_CIRCUIT + """\
.param amplitude=0.62 ratio=1 shift={shift} fdrive={frequency}
.option klu
vp1 p1 0 dc {{vdd}} sin({{vdd}} {{amplitude / 2}} {{fdrive}})
vn1 n1 0 dc {{vdd}} sin({{vdd}} {{-amplitude / 2}} {{fdrive}})
vp2 p2 0 dc {{vdd}} sin({{vdd}} {{ratio * amplitude / 2}} {{fdrive}} 0 0 {{shift}})
vn2 n2 0 dc {{vdd}} sin({{vdd}} {{-ratio * amplitude / 2}} {{fdrive}} 0 0 {{shift}})
.control
set wr_singlescale
{runs}
shell sh {root}/scripts/ngspice_cpu.sh
.endc
.end
"""

CORE_RUN = """\
alterparam amplitude={amplitude}
alterparam ratio={ratio}
reset
tran 2p {stop}n 0 2p
wrdata {name}.txt i(vp1) i(vn1) i(vp2) i(vn2) i(vtail1) i(vtail2)
destroy all
"""

# tank nodes held at the supply, so the noise current into them is the core's own
CORE_NOISE_DECK = HEAD + CORE_CIRCUIT + """\
vp1 p1 0 dc {{vdd}} ac 1
vn1 n1 0 {{vdd}}
vp2 p2 0 {{vdd}}
vn2 n2 0 {{vdd}}
hp1 sense_p1 0 vp1 1
hn1 sense_n1 0 vn1 1
hp2 sense_p2 0 vp2 1
hn2 sense_n2 0 vn2 1
bmode mode 0 v=-(v(sense_p1) - v(sense_n1)) / 2 - ({ratio:.6f}) * (v(sense_p2) - v(sense_n2)) / 2
.control
noise v(mode) vp1 lin 2 {frequency:.6e} {frequency_end:.6e}
setplot previous
set wr_singlescale
wrdata core_noise.txt onoise_spectrum
shell sh {root}/scripts/ngspice_cpu.sh
.endc
.end
"""

# the DAC with its pins driven and both tails held through current sensors
DAC_DRIVE = DAC_PINS + """\
vhold hold 0 {hold}
vsense1 hold tail1 0
vsense2 hold tail2 0
"""

TAIL_NOISE_DECK = HEAD + """\
.param band=1 capcode={capcode} tailcode={tailcode}
iiref vdd iref dc 20u ac 1
""" + DAC_DRIVE + """\
* both tails move the frequency together, so their noise adds with its correlation
hsum sum 0 vsense1 1
hsecond sum second vsense2 -1
.control
noise v(second) iiref {offsets}
setplot previous
set wr_singlescale
wrdata tail_noise.txt onoise_spectrum
shell sh {root}/scripts/ngspice_cpu.sh
.endc
.end
"""

# the tuning line's own 1k stays, as in the transistor runs
VARACTOR_NOISE_DECK = HEAD + """\
vbias_source vbias_ref 0 dc 1.2 ac 1
rbias_source vbias_ref vbias 200
vtune_source vtune_ref 0 {tune:.4f}
rtune_source vtune_ref vtune 1k
xvaractor1 vdd vdd vtune vbias 0 varactor_pair
xvaractor2 vdd vdd vtune vbias 0 varactor_pair
* every gate moves a quarter of the tank's varactor, against the tuning line
bshift shift 0 v=v(vtune) - (v(xvaractor1.gp) + v(xvaractor1.gn) + v(xvaractor2.gp) + v(xvaractor2.gn)) / 4
.control
noise v(shift) vbias_source {offsets}
setplot previous
set wr_singlescale
wrdata varactor_noise.txt onoise_spectrum
shell sh {root}/scripts/ngspice_cpu.sh
.endc
.end
"""

DAC_DECK = HEAD + """\
.param band=0 capcode=0 tailcode=0
iiref vdd iref 20u
""" + DAC_DRIVE + """\
.control
echo > dac.txt
foreach setting 0 1 2
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $setting = 0
      alterparam band=0
      alterparam capcode=0
    end
    if $setting = 1
      alterparam band=0
      alterparam capcode=8
    end
    if $setting = 2
      alterparam band=1
      alterparam capcode=8
    end
    alterparam tailcode=$code
    reset
    op
    let tail1 = i(vsense1)
    let tail2 = i(vsense2)
    echo "$setting $code $&tail1 $&tail2" >> dac.txt
    destroy all
  end
end
shell sh {root}/scripts/ngspice_cpu.sh
.endc
.end
"""

TOP_DECK = """\
model transistor run: band {band}, capacitor code {capcode}, tuning {tune:.4f} V, tail code {tailcode}
.include {header}
.include {netlist}
.param vdd={vdd} band={band} capcode={capcode} vtune={tune:.4f} kick_ns=1
.option num_threads=1
.include {root}/spice/jewel_tank.spice
.include {root}/spice/transformer.spice
.include {root}/benches/lib/divider_load.spice
.include {root}/benches/lib/harness.spice
.include {root}/benches/lib/static_drive.spice
.include {root}/benches/lib/dac_lines.spice
* after static_drive, whose own default would win otherwise
.param tailcode={tailcode}
.option klu
.control
save v(xdut.p1) v(xdut.n1)
tran 3p 10n 0 3p
set wr_singlescale
wrdata {wave}.txt v(xdut.p1)-v(xdut.n1)
shell sh {root}/scripts/ngspice_cpu.sh
.endc
.end
"""


def code_pins(code):
    return " ".join("high" if code >> bit & 1 else "low" for bit in range(4))


class Bench:
    def __init__(self):
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temperature = float(os.environ["SIGNOFF_TEMP"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.runs = 0

    def deck(self, name, template, **fields):
        return run_deck(self.folder, name, template.format(
            title=f"model {name}", header=self.header, netlist=self.netlist,
            vdd=self.vdd, root=ROOT, **fields))

    # block runs

    def bank(self):
        banks = "".join(BANK_LINES.format(code=code, pins=code_pins(code)) for code in range(model.CODES))
        admittances = "\n".join(f"let y{code} = -(i(vp{code}) - i(vn{code})) / 2" for code in range(model.CODES))
        vectors = " ".join(f"real(y{code}) imag(y{code})" for code in range(model.CODES))
        start, stop, points = BANK_SPAN_HZ
        self.deck("bank", BANK_DECK, banks=banks, admittances=admittances, vectors=vectors, points=points, start=start, stop=stop)
        table = model.read_columns(self.folder / "bank.txt", 1 + 2 * model.CODES)
        admittance = table[:, 1::2] + 1j * table[:, 2::2]
        if np.any(admittance.imag <= 0):
            raise model.ModelError("bank.txt: a code without capacitance")
        return model.BankTable(table[:, 0], admittance.T)

    def varactor(self):
        self.deck("varactor", VARACTOR_DECK, frequency=VARACTOR_HZ,
                  tunes=" ".join(f"{tune:g}" for tune in VARACTOR_TUNES),
                  amplitudes=" ".join(f"{amplitude:g}" for amplitude in VARACTOR_AMPLITUDES))
        omega = 2 * math.pi * VARACTOR_HZ
        shape = (len(VARACTOR_TUNES), len(VARACTOR_AMPLITUDES))
        capacitance = np.zeros(shape)
        conductance = np.zeros(shape)
        for row, tune in enumerate(VARACTOR_TUNES):
            for column, amplitude in enumerate(VARACTOR_AMPLITUDES):
                table = model.read_columns(self.folder / f"varactor_{tune:g}_{amplitude:g}.txt", 3)
                current = model.fundamental(table[:, 0], -(table[:, 1] - table[:, 2]) / 2, VARACTOR_HZ)
                admittance = current / amplitude
                capacitance[row, column] = admittance.imag / omega
                conductance[row, column] = admittance.real
        if np.any(capacitance <= 0):
            raise model.ModelError("varactor runs: a point without capacitance")
        return model.VaractorTable(np.array(VARACTOR_TUNES), np.array(VARACTOR_AMPLITUDES),
                                   capacitance, conductance)

    def dac(self):
        self.deck("dac", DAC_DECK, hold=TAIL_HOLD_V)
        table = model.read_columns(self.folder / "dac.txt", 4)
        if len(table) != 3 * model.CODES:
            raise model.ModelError(f"dac.txt: {len(table)} rows, {3 * model.CODES} expected")
        currents = np.zeros((3, model.CODES, 2))
        for setting, code, tail1, tail2 in table:
            currents[int(setting), int(code)] = (tail1, tail2)
        if np.any(currents[:, :, 0] <= 0) or np.any(currents[2, :, 1] <= 0):
            raise model.ModelError("dac.txt: a tail without current")
        return model.DacTable(currents)

    def core_frequency_hz(self, bank, varactor, band):
        """First guess of each band's frequency at mid code, for the drive of the core runs."""
        omega = 2 * math.pi * 4.5e9
        capacitance = (bank.at(MID_CAPCODE, 4.5e9).imag / omega
                       + varactor.at(MID_TUNE_V, model.TARGET_V, omega).imag / omega
                       + CORE_GUESS_F / 2)
        sign = 1 if band == 0 else -1
        return 1 / (2 * math.pi * math.sqrt(model.INDUCTANCE_H * (1 + sign * model.COUPLING) * capacitance))

    def cores(self, bank, varactor):
        cores = {}
        for band in (0, 1):
            frequency = self.core_frequency_hz(bank, varactor, band)
            low, high = CORE_RATIOS[band]
            shapes = [(CORE_AMPLITUDES[0], low), (CORE_AMPLITUDES[0], high),
                      (CORE_AMPLITUDES[1], 0.5 * (low + high))]
            runs = "".join(CORE_RUN.format(amplitude=amplitude, ratio=ratio, stop=DRIVE_NS,
                                           name=f"core_{band}_{index}")
                           for index, (amplitude, ratio) in enumerate(shapes))
            self.deck(f"core_{band}", CORE_DECK, band=band, capcode=MID_CAPCODE,
                      tailcode=CORE_TAILCODE, frequency=frequency, shift=CORE_SHIFT_DEG[band], runs=runs)
            shift = math.radians(CORE_SHIFT_DEG[band])
            measured = []
            for index, (amplitude, ratio) in enumerate(shapes):
                table = model.read_columns(self.folder / f"core_{band}_{index}.txt", 7)
                time = table[:, 0]
                primary = model.fundamental(time, -(table[:, 1] - table[:, 2]) / 2, frequency)
                secondary = model.fundamental(time, -(table[:, 3] - table[:, 4]) / 2, frequency)
                window = time >= time[-1] - 8 / frequency
                tail1 = float(np.mean(table[window, 5]))
                tail2 = float(np.mean(table[window, 6]))
                measured.append((amplitude, ratio * complex(math.cos(shift), math.sin(shift)),
                                 primary, secondary, tail1, tail2))
            cores[band] = model.core_table(measured, frequency, band)
        return cores

    # noise runs at the 5.0 GHz point

    def core_noise_a2(self, capcode, tailcode, frequency_hz, ratio):
        self.deck("core_noise", CORE_NOISE_DECK, band=1, capcode=capcode, tailcode=tailcode,
                  frequency=frequency_hz, frequency_end=frequency_hz * 1.001, ratio=ratio)
        table = model.read_columns(self.folder / "core_noise.txt", 2)
        density = table[0, 1]
        if density <= 0:
            raise model.ModelError("core_noise.txt: no noise")
        return density ** 2

    def spectrum(self, name, template, **fields):
        self.deck(name, template, offsets=OFFSETS, **fields)
        table = model.read_columns(self.folder / f"{name}.txt", 2)
        if len(table) < 2 or np.any(table[:, 1] <= 0):
            raise model.ModelError(f"{name}.txt: no noise spectrum")
        return table[:, 0], table[:, 1] ** 2

    # transistor runs of the analog top

    def transistor_hz(self, band, capcode, tune, tailcode):
        self.runs += 1
        name = f"top_{self.runs}"
        self.deck(name, TOP_DECK, band=band, capcode=capcode, tune=tune, tailcode=tailcode, wave=name)
        return post.settled_frequency_hz(self.folder / f"{name}.txt")


def error_pct(model_hz, transistor_hz):
    return abs(model_hz - transistor_hz) / transistor_hz * 100


def calibrated_point(corner, band, frequency_hz):
    """Capacitor code, tuning voltage and calibration at frequency_hz.

    The point is found again at the calibrated tail code, because the swing
    moves the frequency a little.
    """
    capcode, tune = corner.tuning_point(band, frequency_hz, CODE_GUESS)
    code = corner.calibrated(band, capcode, tune)[0]
    capcode, tune = corner.tuning_point(band, frequency_hz, code)
    return (capcode, tune) + corner.calibrated(band, capcode, tune)


def agreement(bench, corner, figures, curves):
    """Model against a transistor run at mid code, each band at its calibrated tail code."""
    for band, name in ((0, "low"), (1, "high")):
        code, shortfall, trace, _, oscillation = corner.calibrated(band, MID_CAPCODE, MID_TUNE_V)
        measured = bench.transistor_hz(band, MID_CAPCODE, MID_TUNE_V, code)
        figures[f"freq_error_{name}_pct"] = error_pct(oscillation.frequency_hz, measured)
        figures[f"model_{name}_ghz"] = oscillation.frequency_hz / 1e9
        figures[f"transistor_{name}_ghz"] = measured / 1e9
        figures[f"model_{name}_amp_v"] = oscillation.amplitude_v
        figures[f"model_{name}_tailcode"] = code
        figures[f"model_{name}_q"] = oscillation.q
        curves[f"search_mid_band{band}"] = {"capcode": MID_CAPCODE, "vtune_v": MID_TUNE_V, "code": code,
                                            "shortfall": shortfall, "steps": trace}


def phase_noise(bench, corner, figures, curves):
    """Leeson estimate at the calibrated 5.0 GHz point with the tail and varactor terms."""
    capcode, tune, code, shortfall, trace, _, oscillation = calibrated_point(corner, 1, NOISE_GHZ * 1e9)

    # sensitivities from transistor runs
    stepped = code + 1 if code < model.CODE_MAX else code - 1
    base_hz = bench.transistor_hz(1, capcode, tune, code)
    stepped_hz = bench.transistor_hz(1, capcode, tune, stepped)
    step_a = sum(corner.dac.tails(1, capcode, stepped)) - sum(corner.dac.tails(1, capcode, code))
    current_sensitivity = (stepped_hz - base_hz) / step_a
    lower_v = max(tune - TUNE_STEP_V, TUNE_RANGE_V[0])
    upper_v = min(tune + TUNE_STEP_V, TUNE_RANGE_V[1])
    lower_hz = bench.transistor_hz(1, capcode, lower_v, code)
    upper_hz = bench.transistor_hz(1, capcode, upper_v, code)
    tuning_sensitivity = (upper_hz - lower_hz) / (upper_v - lower_v)
    model_current = (corner.oscillation(1, capcode, tune, stepped).frequency_hz
                     - oscillation.frequency_hz) / step_a
    model_tuning = (corner.oscillation(1, capcode, upper_v, code).frequency_hz
                    - corner.oscillation(1, capcode, lower_v, code).frequency_hz) / (upper_v - lower_v)

    # noise runs, the core at its calibrated operating point
    core_noise = bench.core_noise_a2(capcode, code, oscillation.frequency_hz, oscillation.ratio.real)
    conductance = 2 * oscillation.power_w / oscillation.amplitude_v ** 2
    factor = model.noise_factor(core_noise, conductance, bench.temperature)
    offsets, tail_noise = bench.spectrum("tail_noise", TAIL_NOISE_DECK, capcode=capcode,
                                         tailcode=code, hold=TAIL_HOLD_V)
    gate_offsets, gate_noise = bench.spectrum("varactor_noise", VARACTOR_NOISE_DECK, tune=tune)
    if not np.allclose(offsets, gate_offsets):
        raise model.ModelError("tail and varactor noise spectra do not share their offsets")
    at_1mhz = int(np.argmin(np.abs(offsets - 1e6)))
    if abs(offsets[at_1mhz] - 1e6) > 1:
        raise model.ModelError("no noise point at 1 MHz")

    # the spectra carry the flicker noise of the tail and the gate bias into both terms
    leeson = model.leeson_dbc(offsets, oscillation.frequency_hz, oscillation.q, factor,
                              oscillation.power_w, bench.temperature)
    tail_term = model.frequency_noise_dbc(offsets, current_sensitivity ** 2 * tail_noise)
    varactor_term = model.frequency_noise_dbc(offsets, tuning_sensitivity ** 2 * gate_noise)
    total = model.total_dbc(leeson, tail_term, varactor_term)

    figures.update({
        "pn_1mhz_dbc": total[at_1mhz],
        "pn_leeson_1mhz_dbc": leeson[at_1mhz],
        "pn_tail_1mhz_dbc": tail_term[at_1mhz],
        "pn_varactor_1mhz_dbc": varactor_term[at_1mhz],
        "pn_capcode": capcode,
        "pn_vtune_v": tune,
        "pn_tailcode": code,
        "pn_model_ghz": oscillation.frequency_hz / 1e9,
        "pn_transistor_ghz": base_hz / 1e9,
        "pn_amp_v": oscillation.amplitude_v,
        "pn_power_mw": oscillation.power_w * 1e3,
        "pn_q": oscillation.q,
        "pn_noise_factor_db": 10 * math.log10(factor),
        "current_sensitivity_mhz_per_ma": current_sensitivity / 1e9,
        "tuning_sensitivity_mhz_per_v": tuning_sensitivity / 1e6,
        "model_current_sensitivity_mhz_per_ma": model_current / 1e9,
        "model_tuning_sensitivity_mhz_per_v": model_tuning / 1e6,
        "tail_noise_1mhz_na": math.sqrt(tail_noise[at_1mhz]) * 1e9,
    })
    curves["phase_noise"] = {
        "label": "estimate: Leeson from .noise at an operating point, ngspice has no periodic noise analysis",
        "frequency_ghz": oscillation.frequency_hz / 1e9,
        "offset_hz": offsets.tolist(), "dbc_per_hz": total.tolist(),
        "terms": {"Leeson": leeson.tolist(), "tail current": tail_term.tolist(),
                  "varactor gates": varactor_term.tolist()}}
    curves["search_noise_point"] = {"capcode": capcode, "vtune_v": tune, "code": code,
                                    "shortfall": shortfall, "steps": trace}


def datasheet_curves(corner, curves):
    """Frequency against capacitor code at tail code 8, and amplitude against tail code."""
    curves["frequency_ghz"] = {}
    for band in (0, 1):
        for tune in CURVE_TUNES:
            curves["frequency_ghz"][f"band{band}_vtune{tune:g}"] = [
                corner.oscillation(band, capcode, tune, model.CODE_START).frequency_hz / 1e9
                for capcode in range(model.CODES)]
    curves["amplitude_against_code"] = {}
    curves["calibrated_points"] = {}
    for band, ghz in TABLE_POINTS:
        capcode, tune, code, shortfall, trace, amplitudes, _ = calibrated_point(corner, band, ghz * 1e9)
        curves["amplitude_against_code"][f"band{band}_{ghz:.1f}"] = amplitudes
        curves["calibrated_points"][f"band{band}_{ghz:.1f}"] = {
            "capcode": capcode, "vtune_v": tune, "code": code, "shortfall": shortfall, "steps": trace}


def block_capacitances(corner, curves):
    """Capacitance per side, node to ground, that each block adds to a winding."""
    omega = 2 * math.pi * VARACTOR_HZ
    curves["capacitance_per_side_ff"] = {
        "bank": [2 * corner.bank.at(code, VARACTOR_HZ).imag / omega * 1e15 for code in range(model.CODES)],
        "varactor_vtune": list(VARACTOR_TUNES),
        "varactor": [2 * corner.varactor.at(tune, model.TARGET_V, omega).imag / omega * 1e15
                     for tune in VARACTOR_TUNES],
    }
    for band, core in corner.cores.items():
        admittance = core.at(model.TARGET_V, 2 * math.pi * core.frequency_hz)
        core_omega = 2 * math.pi * core.frequency_hz
        curves["capacitance_per_side_ff"][f"core_band{band}"] = [
            2 * admittance[winding, winding].imag / core_omega * 1e15 for winding in (0, 1)]


def main():
    bench = Bench()
    bank = bench.bank()
    varactor = bench.varactor()
    dac = bench.dac()
    cores = bench.cores(bank, varactor)
    corner = model.Corner(bench.corner, bench.temperature, bank, varactor, cores, dac)

    figures = {}
    curves = {"corner": bench.corner, "temperature_c": bench.temperature, "vdd": bench.vdd,
              "target_v": model.TARGET_V}
    agreement(bench, corner, figures, curves)
    phase_noise(bench, corner, figures, curves)
    datasheet_curves(corner, curves)
    block_capacitances(corner, curves)
    (bench.folder / "model_curves.json").write_text(json.dumps(curves, indent=1))

    missing = [name for name, value in figures.items() if not math.isfinite(value)]
    if missing:
        raise model.ModelError(f"no finite value for {', '.join(missing)}")
    print("note: the pn figures are Leeson estimates from .noise at an operating point", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, model.ModelError, measure.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
