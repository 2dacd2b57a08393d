# ----------------------------------------------------------------------------
# logic_reset.py : unknown outputs of the control logic after reset
# ----------------------------------------------------------------------------
import resource
import sys
import tempfile

from cirmo import rtl_checks, spice


def main():
    with tempfile.TemporaryDirectory(prefix="logic_reset_") as work:
        results = rtl_checks.reset_test(rtl_checks.RTL, work)

    unknown = set()
    for name, result in results.items():
        unknown |= result["bits"]
        bits = ", ".join(rtl_checks.OUTPUT_BITS[bit] for bit in sorted(result["bits"])) or "none"
        print(f"logic_reset: {name}: {result['resets']} resets, {result['checks']} checks, "
              f"unknown bits {bits}, reset values differing {result['differ']}",
              file=sys.stderr)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic_reset: Icarus CPU {cpu.ru_utime + cpu.ru_stime:.2f} s", file=sys.stderr)
    spice.report({"unknown_outputs": len(unknown)})


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        sys.exit(1)
