import re

# An ngspice log line that voids a run, whatever the deck printed after it.
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open input file|Message: .*(failed to|cannot open|mismatched)",
                   re.M)


def inline(path):
    """The deck with its project includes written out, since a run deck lives in another folder."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            lines += inline((path.parent / words[1].strip("\"'")).resolve()).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"
