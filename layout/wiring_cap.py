import sys
from pathlib import Path

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def farads(text):
    text = text.lower()
    if text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text)


def wiring(path, nets):
    total = dict.fromkeys(nets, 0.0)
    lines = Path(path).read_text().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if len(words) < 4 or words[0][0] not in "cC":
            continue
        for net in {words[1], words[2]} & set(nets):
            total[net] += farads(words[3])
    return total


if __name__ == "__main__":
    path, nets = sys.argv[1], sys.argv[2:]
    for net, value in wiring(path, nets).items():
        print(f"wiring {Path(path).name} {net}: {value * 1e15:.2f} fF")
