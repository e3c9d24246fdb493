"""Each lane's delay against code inside the whole macro, by stage, every lane at the same code."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from macro_trim import Macro, cpu_note, main  # noqa: E402
from stages import LANES  # noqa: E402
from trim_codes import CODES, PERIOD_PS  # noqa: E402


def bench():
    macro = Macro("lane_tables")
    macro.probe_stages()
    for code in range(CODES):
        edges = macro.edges([code] * LANES)
        inner = macro.stage_edges(edges)
        for lane in range(LANES):
            place = lane * PERIOD_PS / LANES
            print(f"lane{lane}_code{code}_ps = {edges[f'ph{lane}'] - place:.4f}")
            print(f"p{lane}_code{code}_ps = {inner[f'p{lane}'] - place:.4f}")
            print(f"trim{lane}_code{code}_ps = {inner[f'set{lane}'] - inner[f'p{lane}']:.4f}")
            print(f"latch{lane}_code{code}_ps = {inner[f'q{lane}'] - inner[f'set{lane}']:.4f}")
            print(f"driver{lane}_code{code}_ps = {edges[f'ph{lane}'] - inner[f'q{lane}']:.4f}")
    macro.close()
    cpu_note(macro)


if __name__ == "__main__":
    sys.exit(main(bench))
