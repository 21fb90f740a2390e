# Command-line entry
import sys


def run(main, error, name):
    """main's exit status, or 2 with the message on standard error when it raises error."""
    try:
        return main()
    except error as failure:
        print(f"{name}: {failure}", file=sys.stderr)
        return 2
