import re
import sys
from pathlib import Path


def read_count(text, name):
    """The one count printed as a line "name = N", with N a whole number.

    A missing or repeated line, or one that is not a whole number, raises ValueError.
    """
    lines = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(lines) != 1:
        raise ValueError(f"{name}: {len(lines)} lines in the log, expected exactly one")
    value = lines[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise ValueError(f"{name}: not a count: {value!r}")
    return int(value)


def main(argv):
    if len(argv) != 3:
        print("usage: figures.py LOG NAME", file=sys.stderr)
        return 2
    log, name = Path(argv[1]), argv[2]
    try:
        count = read_count(log.read_text(), name)
    except (OSError, ValueError) as error:
        print(f"error: {log}: {error}", file=sys.stderr)
        return 1
    print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
