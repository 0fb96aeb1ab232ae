"""coverage: oscillation frequency over band, capacitor code and tuning voltage at tail code 8.

Four sweeps, one for each band and tuning end, each step through the 16
capacitor codes. They run one after another, because the sign-off already
keeps every core busy and extra processes only slow each other down.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jewel_tank import measure, post  # noqa: E402
from jewel_tank.ngspice import run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

SWEEP_DECK = """\
coverage: band {band}, tuning {tune} V, every capacitor code at tail code 8
.include {header}
.include {netlist}
.param vdd={vdd} band={band} capcode=0 vtune={tune} kick_ns=1
.option num_threads=1 klu
.include {root}/spice/jewel_tank.spice
.include {root}/spice/transformer.spice
.include {root}/benches/lib/divider_load.spice
.include {root}/benches/lib/harness.spice
.include {root}/benches/lib/static_drive.spice
.include {root}/benches/lib/dac_lines.spice

* a 4 ps step keeps the numerical frequency error near 0.1 %, against 3 %
* of margin at each end of the range
.control
save v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2)
set wr_singlescale
foreach code {codes}
  alterparam capcode=$code
  reset
  tran 4p 10n 0 4p
  wrdata coverage_{band}_{{$code}}_{tune}.txt v(xdut.p1)-v(xdut.n1) v(xdut.p2)-v(xdut.n2)
  destroy all
end
shell sh {root}/scripts/ngspice_cpu.sh
.endc
.end
"""


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    fields = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
              "vdd": float(os.environ["SIGNOFF_VDD"]), "root": ROOT,
              "codes": " ".join(str(code) for code in post.COVERAGE_CODES)}
    for band in post.COVERAGE_BANDS:
        for tune in post.COVERAGE_TUNES:
            run_deck(folder, f"sweep_{band}_{tune}", SWEEP_DECK.format(band=band, tune=tune, **fields))
    for name, value in post.coverage(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.WaveformError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
