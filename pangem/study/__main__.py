# ==================================================================
# __main__.py  Command line of the mixer studies
# ==================================================================
import os
import sys

from ..analysis import AnalysisError
from .analytic import analytic_table
from .cold import cold_table
from .common import SAMPLES, StudyError, write
from .cost import cost_study
from .extracted import extracted_study
from .fill import fill_study
from .hybrid import hybrid_study
from .leak import leak_study
from .loss import loss_study
from .losweep import losweep_table
from .schematic import schematic_table
from .settling import settling_table
from .swap import swap_post, swap_table
from .time_step import step_study


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv == ["analytic"]:
            table, failures = analytic_table()
            write("analytic_gain", "analytic", "Analytic gain and largest load against the FFT gain.", table, failures)
        elif argv == ["swap"]:
            table, failures = swap_table()
            write("rf_lo_swap", "swap", "Sign of the IF offset from two RF phases 90 degrees apart.", table, failures)
        elif argv == ["schematic"]:
            table, failures = schematic_table()
            write("mixer_schematic", "results", "The mixer's rows on the schematic at every CI corner, with the "
                  "design review's schematic targets (gain 8.6 dB, noise 3.5 nV/rtHz, bandwidth 100 MHz, "
                  "isolation 38 dB).", table, failures)
        elif argv == ["cold"]:
            table, failures = cold_table()
            write("isolation_cold", "mc-cold", f"LO-to-IF isolation of the same {SAMPLES} seeds at tt and at the "
                  "cold CI corners (design review case R2-1).", table, failures)
        elif argv == ["losweep"]:
            table, failures = losweep_table()
            write("lo_sweep", "losweep", "Gain and IIP3 at tt against the LO amplitude, beside Table 1 of \"A 900 MHz "
                  "High Gain Low Noise Figure Down Converter Mixer for Wireless Applications\".", table, failures)
        elif argv == ["settling"]:
            table, failures = settling_table()
            write("bias_settling", "settling", "Bias time constant from the formula against the fitted drift at "
                  "every CI corner, and the two-tone bench after 3 and 30 time constants.", table, failures)
        elif argv[:1] == ["hybrid"] and argv[1:] in ([], ["--recorded"]):
            failures = hybrid_study(recorded=argv[1:] == ["--recorded"])
        elif argv == ["fill"]:
            failures = fill_study()
        elif argv[:1] == ["extracted"] and argv[1:] in ([], ["--recorded"]):
            failures = extracted_study(recorded=argv[1:] == ["--recorded"])
        elif argv[:1] == ["leak"] and argv[1:] in ([], ["--recorded"]):
            failures = leak_study(recorded=argv[1:] == ["--recorded"])
        elif argv[:1] == ["loss"] and argv[1:] in ([], ["--recorded"]):
            failures = loss_study(recorded=argv[1:] == ["--recorded"])
        elif argv[:1] == ["cost"] and argv[1:] in ([], ["--recorded"]):
            failures = cost_study(recorded=argv[1:] == ["--recorded"])
        elif argv[:1] == ["time-step"] and argv[1:] in ([], ["--recorded"], ["--missing"]):
            failures = step_study(argv[1][2:] if argv[1:] else "run")
        elif argv == ["swap-post"]:
            for name, value in swap_post(os.environ.get("SIGNOFF_DIR", ".")).items():
                print(f"{name} = {value}")
            return 0
        else:
            print("usage: python -m pangem.study analytic|swap|schematic|cold|losweep|settling|swap-post|"
                  "hybrid [--recorded]|fill|cost [--recorded]|extracted [--recorded]|leak [--recorded]|loss [--recorded]|time-step [--recorded|--missing]",
                  file=sys.stderr)
            return 2
    except (StudyError, AnalysisError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
