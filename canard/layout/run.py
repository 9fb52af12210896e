"""Entry for `klayout -zz -r canard/layout/run.py -rd root=. -rd cell=cap_array -rd sizing=FILE -rd out=FILE.gds`."""
import sys
import traceback

sys.path.insert(0, root)  # noqa: F821 (set by klayout -rd)
try:
    from canard import CanardError
    from canard.layout import cap_array, cmp_bank
    generators = {"cap_array": cap_array.main, "cmp_bank": cmp_bank.main}
    if cell not in generators:  # noqa: F821
        raise CanardError(f"no layout generator for cell {cell}")  # noqa: F821
    generators[cell](sizing, out)  # noqa: F821
except Exception as error:  # klayout -zz does not set an exit code for an uncaught error in every version
    if not isinstance(error, CanardError):
        traceback.print_exc()
    print(f"layout: {error}", file=sys.stderr)
    sys.exit(1)
