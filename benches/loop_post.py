import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import loop_margin, read_columns, worst_margin
from measure.script import Parser, report, run

FREQUENCY_UNITS = {"_khz": 1e3, "_hz": 1.0}
GRAMMAR = re.compile(r"([^:+]+(?:\+[^:+]+)*):([A-Za-z_]\w*)(?::([A-Za-z_]\w*))?")

EPILOG = """\
Each LOOP argument has the form FILE[+FILE...]:PM_NAME[:GBW_NAME].
Every FILE is an AC wrdata file with the columns frequency, tv and ti, where
tv and ti are complex (wr_singlescale and wr_vecnames set). A relative FILE is
read from $SIGNOFF_DIR, or from the working folder when it is not set.
PM_NAME is printed with the phase margin in degrees and GBW_NAME with the
unity-gain frequency in the unit that ends its name (_hz, _khz, or else MHz). With
several files joined by +, each figure is the worst of them: the lowest phase
margin and the lowest unity-gain frequency.

  buffer.txt:pm_deg:gbw_mhz
  aux_sel.txt+aux_desel.txt:aux_cmfb_pm_deg
  aux_loop.txt:aux_loop_pm_deg:f_x_khz

Sign convention. The loop is broken by a voltage source vinj whose positive
node x is the side that loads the break point and whose negative node y is
the side that drives it, and a current source iinj injects into y. Then
  tv = -v(y)/v(x)                              vinj at ac 1, iinj at ac 0
  ti = -i(y)/i(x) = -(1 + i(vinj))/i(vinj)     vinj at ac 0, iinj at ac 1
and T = (tv ti - 1)/(tv + ti + 2) has a phase near 0 deg at low frequency
for a negative-feedback loop. The phase margin is 180 deg plus the phase of T,
unwrapped from the lowest frequency, where |T| first falls through 1, both
interpolated in log frequency. The sweep must be dense enough for the phase
to move less than 180 deg between points. A sweep that starts with T's phase
outside -150 to +60 deg, or with |T| below 1, is refused.

  vinj fb drv dc 0 ac 0
  iinj 0 drv dc 0 ac 0
  .control
  alter vinj acmag=1
  ac dec 50 10 1g
  let tv = -v(drv)/v(fb)
  set tvplot = $curplot
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 50 10 1g
  let ti = -(1 + i(vinj))/i(vinj)
  let tv = {$tvplot}.tv
  wrdata buffer.txt tv ti
  .endc
"""


def main():
    parser = Parser(description="Phase margin and unity-gain frequency from Middlebrook double-injection AC data.",
                    epilog=EPILOG, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("loops", nargs="+", metavar="LOOP", help="FILE[+FILE...]:PM_NAME[:GBW_NAME]")
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")

    figures = {}
    for loop in options.loops:
        match = GRAMMAR.fullmatch(loop)
        if not match:
            raise ValueError(f"argument {loop!r} is not FILE[+FILE...]:PM_NAME[:GBW_NAME]")
        margins, unity = [], []
        for name in match[1].split("+"):
            data = read_columns(folder / name, ["frequency", "tv", "ti"])
            if not all(data[key].dtype.kind == "c" for key in ("tv", "ti")):
                raise ValueError(f"{name}: tv and ti must be complex vectors")
            frequency, margin = loop_margin(data["frequency"], data["tv"], data["ti"])
            unity.append(frequency)
            margins.append(margin)
        scale = next((FREQUENCY_UNITS[suffix] for suffix in FREQUENCY_UNITS if (match[3] or "").endswith(suffix)), 1e6)
        for name, value in ((match[2], worst_margin(margins)), (match[3], min(unity) / scale)):
            if name in figures:
                raise ValueError(f"figure {name} is named twice")
            if name:
                figures[name] = value
    report(figures)


if __name__ == "__main__":
    run(main)
