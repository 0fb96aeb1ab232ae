"""coverage: oscillation frequency over band, capacitor code and tuning voltage at tail code 8.

The four sweeps of band and tuning voltage run side by side, each stepping
through the 16 capacitor codes, so the corner's run takes a quarter of the
time of one sweep over all 64 points.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jewel_tank import measure, post  # noqa: E402
from jewel_tank.ngspice import run_decks  # noqa: E402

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

* a 3 ps step keeps the numerical frequency error near 0.05 %
.control
save v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2)
set wr_singlescale
foreach code {codes}
  alterparam capcode=$code
  reset
  tran 3p 10n 0 3p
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
    decks = {f"sweep_{band}_{tune}": SWEEP_DECK.format(band=band, tune=tune, **fields)
             for band in post.COVERAGE_BANDS for tune in post.COVERAGE_TUNES}
    run_decks(folder, decks)
    for name, value in post.coverage(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.WaveformError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
