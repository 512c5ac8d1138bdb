"""SPICE subcircuit writer."""



def si(value):
    """Format a value in metres or farads with an SI suffix, such as 1.5u."""
    if value == 0:
        return "0"
    for suffix, scale in (("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale * 0.9999999:
            scaled = value / scale
            text = f"{scaled:.6f}".rstrip("0").rstrip(".")
            return text + suffix
    return f"{value:g}"


class Subckt:
    def __init__(self, name, ports):
        if len(set(ports)) != len(ports):
            raise ValueError(f"{name}: repeated port in {ports}")
        self.name = name
        self.ports = list(ports)
        self.lines = []
        self.names = set()

    def _add(self, name, text):
        if name in self.names:
            raise ValueError(f"{self.name}: instance {name} written twice")
        self.names.add(name)
        self.lines.append(text)

    def device(self, name, model, nets, **params):
        """A kit device; the X prefix is added, since the kit's models are subcircuits."""
        for key in params:
            if key.lower() == "m":
                raise ValueError(f"{self.name}.{name}: repeat the instance instead of m=")
        values = " ".join(f"{key}={si(value) if isinstance(value, float) else value}" for key, value in params.items())
        self._add(name, f"X{name} {' '.join(nets)} {model} {values}".rstrip())

    def instance(self, name, subckt, nets):
        if len(nets) != len(subckt.ports):
            raise ValueError(f"{self.name}.{name}: {len(nets)} nets for {len(subckt.ports)} ports of {subckt.name}")
        self._add(name, f"X{name} {' '.join(nets)} {subckt.name}")

    def text(self):
        body = "\n".join(self.lines)
        return f".subckt {self.name} {' '.join(self.ports)}\n{body}\n.ends {self.name}\n".replace("\n\n.ends", "\n.ends")


def netlist(subckts, title=None):
    head = f"* {title}\n" if title else ""
    return head + "\n".join(subckt.text() for subckt in subckts)


def um(value_nm):
    """nm integer to metres, for device parameters."""
    return value_nm * 1e-9


