"""sound-rows command line"""

import sys

USAGE = "usage: sound-rows qa TEMPLATE [--cells CELL ...] [--checks CHECK ...] [--output DIR]"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] in ("-h", "--help"):
        print(USAGE)
        return 0 if argv else 2
    if argv[0] != "qa":
        print(f"sound-rows: no command {argv[0]}\n{USAGE}", file=sys.stderr)
        return 2

    from soundrows.qa.run import main as qa

    return qa(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
