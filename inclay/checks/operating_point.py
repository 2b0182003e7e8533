# Operating-point check
import argparse
import csv
import math
import pathlib
import sys
from dataclasses import dataclass

BOLTZMANN_OVER_Q = 8.617333262e-5
COLUMNS = ("device", "model", "drain", "gate", "source", "body", "id", "gm", "vds", "vgs", "fingers")

# A device below this share of Iref is idle; a dummy also needs every value under these
IDLE_SHARE = 0.01
ZERO_VOLTS = 1e-6
ZERO_AMPS = 1e-15


class OperatingPointError(ValueError):
    pass


def on_net(terminal, net):
    """Whether a terminal is on a net: the net itself or, in an RC-extracted netlist, one of its pieces NET__*."""
    return bool(net) and (terminal == net or terminal.startswith(net + "__"))


def nets(terminal):
    """Every net that a terminal is on: its own name and each part of it that ends before a double underscore."""
    return [terminal, *(terminal[:index] for index in range(1, len(terminal)) if terminal.startswith("__", index))]


def diode_connected(gate, drain, source, net):
    """A gate on the net with exactly one of drain and source.

    Extraction orders a finger's two sides freely, so a diode can have its SPICE source on the net.
    """
    return on_net(gate, net) and on_net(drain, net) != on_net(source, net)


@dataclass
class Row:
    device: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    id: float
    gm: float
    vds: float
    vgs: float
    fingers: int = 1

    @property
    def shorted(self):
        """Gate, drain and source on one net, or on pieces of one."""
        return any(on_net(self.drain, net) and on_net(self.source, net) for net in nets(self.gate))

    @property
    def dummy(self):
        still = abs(self.vgs) < ZERO_VOLTS and abs(self.vds) < ZERO_VOLTS and abs(self.id) < ZERO_AMPS
        return self.shorted or still


@dataclass
class Result:
    iref: float
    ut: float
    gmid_min: float
    gmid_device: str
    vds_ut_min: float
    vds_device: str
    biased: list
    idle: list
    dummies: list


def read_table(path):
    """Rows of a device table written by the op bench. A missing file, column or number is an error."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise OperatingPointError(f"no device table at {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle, delimiter="\t")
        if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
            raise OperatingPointError(f"{path}: the header is {reader.fieldnames}, not {list(COLUMNS)}")
        rows = []
        for number, record in enumerate(reader, start=2):
            if None in record or any(value in (None, "") for value in record.values()):
                raise OperatingPointError(f"{path} line {number}: a field is missing")
            try:
                values = {key: float(record[key]) for key in ("id", "gm", "vds", "vgs")}
            except ValueError:
                raise OperatingPointError(f"{path} line {number}: a value is not a number") from None
            if not all(math.isfinite(value) for value in values.values()):
                raise OperatingPointError(f"{path} line {number}: a value is not finite")
            if not record["fingers"].isdigit() or int(record["fingers"]) < 1:
                raise OperatingPointError(f"{path} line {number}: fingers {record['fingers']!r} is not a count")
            rows.append(Row(*(record[key] for key in COLUMNS[:6]), **values, fingers=int(record["fingers"])))
    if not rows:
        raise OperatingPointError(f"{path} holds no devices")
    return rows


def write_table(path, rows):
    with pathlib.Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle, delimiter="\t", lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([getattr(row, key) for key in COLUMNS])


def reference_current(rows, net):
    """Iref: the sum of |ID| over the diode-connected devices on the reference net."""
    diodes = [row for row in rows if diode_connected(row.gate, row.drain, row.source, net)]
    if not diodes:
        raise OperatingPointError(f"no diode-connected device on the reference net {net}")
    current = sum(abs(row.id) for row in diodes)
    if current <= 0:
        raise OperatingPointError(f"the reference net {net} carries no current")
    return current


def judge(rows, temp, iref):
    """The least gm/ID and |VDS|/UT over every device carrying more than 1 % of Iref."""
    if not math.isfinite(temp) or temp <= -273.15:
        raise OperatingPointError(f"temperature {temp} is not a temperature in C")
    if not iref > 0:
        raise OperatingPointError(f"Iref {iref} is not positive")
    ut = BOLTZMANN_OVER_Q * (temp + 273.15)
    dummies = [row for row in rows if row.dummy]
    others = [row for row in rows if not row.dummy]
    idle = [row for row in others if abs(row.id) <= IDLE_SHARE * iref]
    biased = [row for row in others if abs(row.id) > IDLE_SHARE * iref]
    if not biased:
        raise OperatingPointError("no device carries more than 1 % of Iref")
    gmid = min(biased, key=lambda row: row.gm / abs(row.id))
    vds = min(biased, key=lambda row: abs(row.vds))
    return Result(iref, ut, gmid.gm / abs(gmid.id), gmid.device, abs(vds.vds) / ut, vds.device, biased, idle, dummies)


def hold_counts(result, dummies, idle):
    """Refuse a result whose dummy or idle devices differ in number from the design's lists.

    Dummies are counted in fingers, because extraction splits a dummy of nf = 2 in two devices.
    """
    problems = []
    found = sum(row.fingers for row in result.dummies)
    if found != dummies:
        problems.append(f"{found} dummy fingers where the design has {dummies}")
    if len(result.idle) != idle:
        names = ", ".join(row.device for row in result.idle) or "none"
        problems.append(f"{len(result.idle)} idle devices ({names}) where the design has {idle}")
    if problems:
        raise OperatingPointError("; ".join(problems))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Least gm/ID and |VDS|/UT of an op bench's device table")
    parser.add_argument("table")
    parser.add_argument("--temp", type=float, required=True, help="corner temperature in C")
    parser.add_argument("--reference", required=True, help="net of the reference's diode-connected pfet")
    parser.add_argument("--dummies", type=int, required=True)
    parser.add_argument("--idle", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        rows = read_table(args.table)
        result = judge(rows, args.temp, reference_current(rows, args.reference))
        hold_counts(result, args.dummies, args.idle)
    except OperatingPointError as error:
        print(f"operating point: {error}", file=sys.stderr)
        return 1
    print(f"gmid_min = {result.gmid_min:.6g}")
    print(f"vds_ut_min = {result.vds_ut_min:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
