import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from nutclk import cosim  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("reset bench: SIGNOFF_DIR not set")
    unknowns, samples = cosim.reset_unknowns(folder)
    for entry in samples:
        print(f"{entry['when']}, reg_addr {entry['reg_addr']}: {entry['bits']}", file=sys.stderr)
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ImportError) as failure:
        print(f"reset bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
