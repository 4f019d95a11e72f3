import re
import subprocess


def control_block(deck):
    """The .control section of a bench deck, for running its measurements on known signals."""
    text = deck.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run_control(folder, lines, control, names):
    """Run a deck of `lines` with `control` in ngspice; the figures printed under `names`, and the log."""
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines) + "\n" + control + "\n.end\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in (run.stdout + run.stderr).splitlines():
        match = re.match(rf"\s*({'|'.join(names)})\s*=\s*(\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, run.stdout
