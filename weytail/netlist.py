"""Reading SPICE netlists: logical lines, an instance's nodes, and the instances of each cell."""


def logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def nodes_and_rest(words):
    """Split an instance's words after its name into nodes and the model with its parameters."""
    parameters = [index for index, word in enumerate(words) if "=" in word]
    end = parameters[0] if parameters else len(words)
    return words[1:end - 1], words[end - 1:]


def cells(text):
    """The words of every instance line, by the name of the cell that holds it; empty cells included."""
    found = {}
    cell = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1]
            found[cell] = []
        elif keyword == ".ends":
            cell = None
        elif cell and not keyword.startswith("."):
            found[cell].append(words)
    return found
