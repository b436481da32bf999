"""Nets of a subcircuit whose diffusion capacitance is missing or does not match their fins."""

import re
import sys
from collections import defaultdict
from pathlib import Path

RAILS = {"vdd", "vss", "0"}
CAPACITOR = re.compile(r"^\s*\{\s*(\d+)\s*\*\s*cjfin\s*\}\s*$")


class NetlistError(ValueError):
    pass


def _cards(text):
    """Netlist lines with continuations joined and comments dropped."""
    cards = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError("a continuation line opens the netlist")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line.strip())
    return cards


def fins_by_net(cards):
    """Drain and source fins on every net that is not a rail."""
    fins = defaultdict(int)
    for card in cards:
        if card[0] not in "Nn":
            continue
        words = card.split()
        if len(words) < 6:
            raise NetlistError(f"transistor card too short: {card}")
        count = re.search(r"\bnfin\s*=\s*(\d+)\b", card)
        if not count:
            raise NetlistError(f"transistor without nfin: {card}")
        for net in (words[1], words[3]):
            if net.lower() not in RAILS:
                fins[net] += int(count.group(1))
    return dict(fins)


def capacitance_by_net(cards):
    """Fin counts of the {FINS*cjfin} capacitors to vss, by net; a net with two of them is an error."""
    found = {}
    for card in cards:
        words = card.split()
        if card[0] not in "Cc" or len(words) < 4 or "cjfin" not in card:
            continue
        value = CAPACITOR.match(" ".join(words[3:]))
        if not value or words[2].lower() not in ("vss", "0"):
            raise NetlistError(f"diffusion capacitor not of the form NET vss {{FINS*cjfin}}: {card}")
        if words[1] in found:
            raise NetlistError(f"net {words[1]} carries two diffusion capacitors")
        found[words[1]] = int(value.group(1))
    return found


def problems(text):
    """One line for each net whose diffusion capacitor is missing, wrong, or on a net with no diffusion."""
    cards = _cards(text)
    if not any(card.lower().startswith(".subckt") for card in cards):
        raise NetlistError("no subcircuit")
    fins = fins_by_net(cards)
    caps = capacitance_by_net(cards)
    lines = []
    for net, count in sorted(fins.items()):
        if net not in caps:
            lines.append(f"{net}: {count} fins, no diffusion capacitor")
        elif caps[net] != count:
            lines.append(f"{net}: {count} fins, capacitor for {caps[net]} fins")
    lines += [f"{net}: capacitor for {count} fins on a net with none" for net, count in sorted(caps.items())
              if net not in fins]
    return lines


def main():
    failed = False
    for path in sys.argv[1:]:
        for line in problems(Path(path).read_text()):
            print(f"{path}: {line}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
