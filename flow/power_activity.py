#!/usr/bin/env python3
# ============================================================================
# power_activity.py   Lock-run activity onto the routed netlist's pins
# ============================================================================

import argparse
import re
import sys

BUS = re.compile(r"^\[(\d+)(?::(\d+))?\]$")


class Fail(Exception):
    pass


# ----------------------------------------------------------------------------
# Trace from the Verilated logic
# ----------------------------------------------------------------------------

def read_header(stream, design_scope):
    """Bits of the design's scope as {flat name: (id, bit position)}."""
    scopes, bits, widths, timescale = [], {}, {}, None
    for line in stream:
        words = line.split()
        if not words:
            continue
        if words[0] == "$timescale":
            timescale = " ".join(words[1:-1])
        elif words[0] == "$scope":
            scopes.append(words[2])
        elif words[0] == "$upscope":
            scopes.pop()
        elif words[0] == "$var":
            if words[-1] != "$end" or len(words) not in (6, 7):
                raise Fail(f"unparsed trace line: {line.strip()}")
            width, ident, name = int(words[2]), words[3], words[4]
            widths[ident] = width
            depth = len(design_scope)
            if scopes[:depth] != design_scope:
                continue
            prefix = ".".join(scopes[depth:] + [name])
            if len(words) == 6:
                bits.setdefault(prefix, (ident, 0))
                continue
            match = BUS.match(words[5])
            if not match:
                raise Fail(f"unparsed trace range: {line.strip()}")
            high = int(match.group(1))
            low = int(match.group(2)) if match.group(2) is not None else high
            step = 1 if low <= high else -1
            for position, index in enumerate(range(low, high + step, step)):
                bits.setdefault(f"{prefix}[{index}]", (ident, position))
        elif words[0] == "$enddefinitions":
            break
    if timescale is None:
        raise Fail("trace has no timescale")
    return bits, widths, timescale


# ----------------------------------------------------------------------------
# Pins of the routed netlist
# ----------------------------------------------------------------------------

def plain(sta_name):
    return sta_name.replace("\\", "")


def read_pins(path, bits, clocks):
    """Pins to annotate as (pin, id, bit position, inverted), and counts by kind."""
    targets, seen = [], set()
    counts = {"net": 0, "register": 0}
    nets = 0
    with open(path) as stream:
        for line in stream:
            words = line.split()
            if not words:
                continue
            if words[0] == "net" and len(words) == 3:
                nets += 1
                name, pin = plain(words[1]), words[2]
                if name in clocks or name not in bits or pin in seen:
                    continue
                ident, position = bits[name]
                targets.append((pin, ident, position, False))
                counts["net"] += 1
            elif words[0] == "register" and len(words) == 4:
                # A flop is named after its register bit, then '$' and the cell kind.
                name = plain(words[1]).split("$")[0]
                pin = words[1] + "/" + words[2]
                if name not in bits or pin in seen:
                    continue
                ident, position = bits[name]
                targets.append((pin, ident, position, words[3] == "inverted"))
                counts["register"] += 1
            else:
                raise Fail(f"unparsed pin list line: {line.strip()}")
            seen.add(pin)
    if nets == 0:
        raise Fail("pin list has no nets")
    return targets, counts, nets


# ----------------------------------------------------------------------------
# Flat trace
# ----------------------------------------------------------------------------

def code(number):
    text = ""
    number += 1
    while number:
        number, digit = divmod(number - 1, 94)
        text += chr(33 + digit)
    return text


def flatten(arguments):
    design_scope = [part for part in arguments.design_scope.split("/") if part]
    clocks = set(arguments.clock or [])
    with open(arguments.vcd) as trace:
        bits, widths, timescale = read_header(trace, design_scope)
        if not bits:
            raise Fail(f"trace has no signals under {arguments.design_scope}")
        targets, counts, nets = read_pins(arguments.pins, bits, clocks)
        if not targets:
            raise Fail("no trace signal matches a net or register of the netlist")

        by_ident = {}
        for number, (pin, ident, position, inverted) in enumerate(targets):
            by_ident.setdefault(ident, []).append((position, code(number), inverted))

        out = open(arguments.out, "w")
        out.write(f"$timescale {timescale} $end\n")
        out.write(f"$scope module {arguments.out_scope} $end\n")
        for number, (pin, _, _, _) in enumerate(targets):
            out.write(f"$var wire 1 {code(number)} {pin} $end\n")
        out.write("$upscope $end\n$enddefinitions $end\n")

        values, time, first, last_written, changes = {}, None, None, None, 0
        pending = []

        def write_pending():
            nonlocal last_written
            if pending:
                out.write(f"#{time}\n")
                out.write("".join(pending))
                pending.clear()
                last_written = time

        for line in trace:
            word = line.strip()
            if not word or word.startswith("$"):
                continue
            if word[0] == "#":
                write_pending()
                time = int(word[1:])
                first = time if first is None else first
                continue
            if word[0] in "bB":
                value, ident = word[1:].split()
            elif word[0] in "01xXzZ":
                value, ident = word[0], word[1:]
            else:
                raise Fail(f"unparsed trace value: {word}")
            if ident not in by_ident:
                continue
            if time is None:
                raise Fail("trace value before its first time")
            width = widths[ident]
            value = value.lower().rjust(width, value[0] if value[0] in "xz" else "0")
            for position, new, inverted in by_ident[ident]:
                bit = value[width - 1 - position]
                if inverted and bit in "01":
                    bit = "1" if bit == "0" else "0"
                if values.get(new) != bit:
                    values[new] = bit
                    pending.append(f"{bit}{new}\n")
                    changes += 1
        write_pending()
        if time is None or first is None or time <= first:
            raise Fail("trace has no time span")
        if last_written != time:
            out.write(f"#{time}\n")
        out.close()

    annotated = len(targets)
    print(f"trace_bits = {len(bits)}")
    print(f"trace_span_ps = {time - first}")
    print(f"pins_from_nets = {counts['net']}")
    print(f"pins_from_registers = {counts['register']}")
    print(f"pins_in_trace = {annotated}")
    print(f"netlist_nets = {nets}")
    print(f"trace_changes = {changes}")


# ----------------------------------------------------------------------------
# Power report
# ----------------------------------------------------------------------------

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def summary(arguments):
    text = open(arguments.log).read()
    figures = {}

    def section(marker):
        start = text.find(f"== {marker} ==")
        if start < 0:
            raise Fail(f"report section {marker} is missing")
        end = text.find("\n== ", start + 1)
        return text[start:end if end > 0 else len(text)]

    power = section("power")
    match = re.search(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+", power, re.M)
    if not match:
        raise Fail("total line of the power report not parsed")
    internal, switching, leakage, total = (float(value) for value in match.groups())
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-12:
        raise Fail("power report's total is not the sum of its parts")
    if total <= 0.0:
        raise Fail("power report gives no power")
    for name, value in (("internal", internal), ("switching", switching), ("leakage", leakage)):
        figures[f"logic_{name}_mw"] = f"{value * 1e3:.4f}"
    figures["logic_power_mw"] = f"{total * 1e3:.4f}"

    annotation = section("annotation")
    counts = {}
    for origin, count in re.findall(r"^(\S[\w ]*?)\s+(\d+)\s*$", annotation, re.M):
        counts[origin.strip()] = int(count)
    for needed in ("vcd", "unannotated"):
        if needed not in counts:
            raise Fail(f"activity annotation has no {needed} line")

    nets = section("nets")
    found = {}
    for name in ("activity_nets", "activity_annotated_nets", "activity_default_nets", "activity_clock_nets"):
        match = re.search(rf"^{name} = (\d+)$", nets, re.M)
        if not match:
            raise Fail(f"net count {name} not parsed")
        found[name] = int(match.group(1))
    if found["activity_nets"] == 0 or found["activity_annotated_nets"] == 0:
        raise Fail("no net took its activity from the trace")
    if found["activity_annotated_nets"] > found["activity_nets"]:
        raise Fail("more annotated nets than nets")

    for name in ("annotated", "propagated", "default"):
        match = re.search(rf"^activity_{name}_per_us = ({NUMBER})$", nets, re.M)
        if not match:
            raise Fail(f"mean activity of {name} nets not parsed")
        figures[f"activity_{name}_per_us"] = match.group(1)

    figures["activity_annotated_nets"] = found["activity_annotated_nets"]
    figures["activity_nets"] = found["activity_nets"]
    figures["activity_default_nets"] = found["activity_default_nets"]
    figures["activity_clock_nets"] = found["activity_clock_nets"]
    figures["activity_vcd_pins"] = counts["vcd"]
    figures["activity_unannotated_pins"] = counts["unannotated"]
    for name, value in figures.items():
        print(f"{name} = {value}")


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    flat = commands.add_parser("flatten")
    flat.add_argument("--vcd", required=True)
    flat.add_argument("--pins", required=True)
    flat.add_argument("--out", required=True)
    flat.add_argument("--design-scope", required=True)
    flat.add_argument("--out-scope", required=True)
    flat.add_argument("--clock", action="append")
    report = commands.add_parser("summary")
    report.add_argument("log")
    arguments = parser.parse_args()
    try:
        (flatten if arguments.command == "flatten" else summary)(arguments)
    except (Fail, OSError, ValueError, KeyError) as error:
        print(f"power_activity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
