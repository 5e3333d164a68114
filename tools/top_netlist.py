#!/usr/bin/env python3
"""Synthesised netlist to SPICE."""

import argparse
import json
import re
import sys

BUS_BIT = re.compile(r"^(.*)\[(\d+)\]$")
SPICE_NAME = re.compile(r"[^A-Za-z0-9_]")
POWER = {"VDD": "vdd", "VSS": "vss"}

# Keepers pull each flop's storage nodes to the held word through this resistance. They make the held
# state the only operating point, which a nodeset alone does not once ngspice falls back to gmin stepping.
KEEPER_OHMS = 5000

# Nodesets stay this far inside the rails. At exactly 0 V Newton failed on the kit's flop, and the
# gmin stepping that ngspice falls back to drops every nodeset.
MARGIN = 0.05


class NetlistError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {what} {path}: {error.strerror}")


# kit's SPICE library

def read_kit(path):
    """Subcircuits of the kit's SPICE file: pins in order, and the text of each."""
    text = read_text(path, "kit netlist")
    cells = {}
    name = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            if name:
                body.append(line)
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if name or len(fields) < 2:
                raise NetlistError(f"{path}: unreadable subcircuit line: {line.strip()}")
            name, pins, body = fields[1], fields[2:], [line]
        elif keyword == ".ends":
            if not name:
                raise NetlistError(f"{path}: .ends outside a subcircuit")
            body.append(line)
            cells[name] = dict(pins=pins, text="\n".join(body).strip() + "\n")
            name = None
        elif name:
            body.append(line)
    if name:
        raise NetlistError(f"{path}: subcircuit {name} has no .ends")
    if not cells:
        raise NetlistError(f"{path}: no subcircuits")
    return cells


def transistors(text):
    found = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][:1] in "Xx" and fields[5].endswith(("_nmos", "_pmos")):
            found.append(dict(d=fields[1], g=fields[2], s=fields[3], kind=fields[5].rsplit("_", 1)[-1]))
    return found


def inverter_input(devices, net):
    """Gate net of the static inverter that alone drives net, or None."""
    touching = [device for device in devices if net in (device["d"], device["s"])]
    if len(touching) != 2:
        return None
    kinds = sorted(device["kind"] for device in touching)
    gates = {device["g"] for device in touching}
    if kinds != ["nmos", "pmos"] or len(gates) != 1:
        return None
    for device in touching:
        other = device["s"] if device["d"] == net else device["d"]
        if other != ("VSS" if device["kind"] == "nmos" else "VDD"):
            return None
    return gates.pop()


def storage_nodes(cell, pin):
    """Inner nets behind a flop's output pin through its output inverters, with their polarity."""
    devices = transistors(cell["text"])
    nodes = []
    net, inverted = pin, False
    while True:
        before = inverter_input(devices, net)
        if before is None or before in cell["pins"] or any(before == name for name, _ in nodes):
            break
        net, inverted = before, not inverted
        nodes.append((net, inverted))
    if not nodes:
        raise NetlistError(f"no storage node behind pin {pin}")
    return nodes


# kit's Liberty

def group(text, start):
    """Text of the brace group that opens just before start."""
    depth, end = 1, start
    while depth and end < len(text):
        if text[end] == "{":
            depth += 1
        elif text[end] == "}":
            depth -= 1
        end += 1
    if depth:
        raise NetlistError("a Liberty group is not closed")
    return text[start:end - 1]


def liberty_cells(path, names):
    """Output functions and flop of each named cell."""
    text = read_text(path, "Liberty")
    cells = {}
    for name in names:
        match = re.search(r"\bcell\s*\(\s*\"?" + re.escape(name) + r"\"?\s*\)\s*\{", text)
        if not match:
            continue
        block = group(text, match.end())
        functions = {}
        for pin in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", block):
            head = group(block, pin.end())
            function = re.search(r"\bfunction\s*:\s*\"([^\"]*)\"", head)
            if re.search(r"\bdirection\s*:\s*\"?output", head) and function:
                functions[pin.group(1)] = re.sub(r"\s+", " ", function.group(1)).strip()
        flop = None
        state = re.search(r"\bff\s*\(\s*\"?(\w+)\"?\s*,\s*\"?(\w+)\"?\s*\)\s*\{", block)
        if state:
            body = group(block, state.end())
            flop = dict(state=state.group(1), inverse=state.group(2))
            for key in ("clear", "preset", "next_state"):
                value = re.search(r"\b" + key + r"\s*:\s*\"([^\"]*)\"", body)
                flop[key] = value.group(1) if value else None
        cells[name] = dict(functions=functions, flop=flop)
    return cells


# Boolean functions of Liberty

TOKEN = re.compile(r"\s*(?:(\w+)|(.))")


def evaluate(function, values):
    """Value of a Liberty function with the pins' values given."""
    tokens = [match.group(1) or match.group(2) for match in TOKEN.finditer(function) if match.group(0).strip()]
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value = exclusive() | value
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def both():
        value = unary()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", "^", ")")):
            if peek() in ("&", "*"):
                take()
            value = unary() & value
        return value

    def unary():
        if peek() == "!":
            take()
            return 1 - unary()
        value = primary()
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def primary():
        token = take() if peek() is not None else None
        if token == "(":
            value = either()
            if peek() != ")":
                raise NetlistError(f"unbalanced function {function}")
            take()
            return value
        if token in ("0", "1"):
            return int(token)
        if values.get(token) is not None:
            return values[token]
        raise NetlistError(f"function {function} names {token}, which has no value")

    result = either()
    if position != len(tokens):
        raise NetlistError(f"unreadable function {function}")
    return result


# Yosys netlist

def read_module(path, top):
    text = read_text(path, "Yosys netlist")
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path}: not a JSON netlist: {error}")
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"{path}: no module {top}")
    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"{path}: module {top} has no {key}")
    return module


def bit_name(name, index, width):
    if width == 1:
        return name
    match = BUS_BIT.match(name)
    if match:
        name, index = match.group(1), int(match.group(2))
    return f"{name}_{index}" if name[-1].isdigit() else f"{name}{index}"


def spice_name(name):
    match = BUS_BIT.match(name)
    if match:
        name = bit_name(match.group(1), int(match.group(2)), 2)
    return SPICE_NAME.sub("_", name).lower()


def net_names(module):
    """SPICE name of every bit, port bits first."""
    names = {}
    taken = set()
    ports = []
    for port, entry in module["ports"].items():
        bits = entry.get("bits")
        if entry.get("direction") not in ("input", "output") or not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port} has no direction or bits")
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise NetlistError(f"port {port} bit {index} is the constant {bit}")
            name = spice_name(bit_name(port, index, len(bits)))
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} are one net")
            if name in taken or name in POWER.values():
                raise NetlistError(f"port name {name} is used twice")
            names[bit] = name
            taken.add(name)
            ports.append(dict(name=name, direction=entry["direction"], bit=bit, bus=port, index=index))
    for net, entry in sorted(module["netnames"].items()):
        if entry.get("hide_name"):
            continue
        for index, bit in enumerate(entry.get("bits", [])):
            if isinstance(bit, int) and bit not in names:
                name = spice_name(bit_name(net, index, len(entry["bits"])))
                if name not in taken and name not in POWER.values():
                    names[bit] = name
                    taken.add(name)
    return names, ports


def convert(module, kit, top="tune_reg"):
    """SPICE subcircuit of the module on the kit's cells, with the kit's cells it uses."""
    names, ports = net_names(module)
    taken = set(names.values())

    def net(bit):
        if not isinstance(bit, int):
            raise NetlistError(f"constant {bit} on a cell pin; map constants to tie cells")
        if bit not in names:
            if f"n{bit}" in taken:
                raise NetlistError(f"net name n{bit} is taken by a named net")
            names[bit] = f"n{bit}"
        return names[bit]

    instances = []
    used = []
    for number, (cell_name, cell) in enumerate(module["cells"].items(), 1):
        kind = cell.get("type")
        if kind not in kit:
            raise NetlistError(f"cell {cell_name} of type {kind} is not in the kit")
        connections = cell.get("connections")
        if not isinstance(connections, dict):
            raise NetlistError(f"cell {cell_name} has no connections")
        pins = kit[kind]["pins"]
        unknown = set(connections) - set(pins)
        if unknown:
            raise NetlistError(f"cell {cell_name} ({kind}) has pins {', '.join(sorted(unknown))} that the kit lacks")
        nodes = []
        for pin in pins:
            if pin in POWER and pin not in connections:
                nodes.append(POWER[pin])
                continue
            bits = connections.get(pin)
            if bits is None:
                if cell.get("port_directions", {}).get(pin) != "output":
                    raise NetlistError(f"cell {cell_name} ({kind}) leaves input {pin} open")
                nodes.append(f"x{number}_{pin.lower()}")
                continue
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name} pin {pin} has {len(bits)} bits")
            nodes.append(net(bits[0]))
        instances.append(dict(name=f"x{number}", kind=kind, nodes=nodes, pins=pins,
                              connections={pin: bits[0] for pin, bits in connections.items()}))
        if kind not in used:
            used.append(kind)

    port_list = [port["name"] for port in ports] + ["vdd", "vss"]
    lines = [f".subckt {top} {' '.join(port_list)}"]
    for instance in instances:
        lines.append(f"{instance['name']} {' '.join(instance['nodes'])} {instance['kind']}")
    lines.append(f".ends {top}")
    text = "\n".join(lines) + "\n"
    for kind in used:
        text += "\n" + kit[kind]["text"]
    return text, instances, ports, names


def settle(instances, liberty, inputs, stored, reset):
    """Logic level of every net with the inputs held and each flop in its state.

    With reset, every flop takes its clear or preset value. Otherwise a flop in stored keeps that
    state, and every other flop the state that a clock edge would leave unchanged.
    """
    values = dict(inputs)
    states = {}
    flops = [instance for instance in instances if liberty[instance["kind"]]["flop"]]
    for _ in range(4 * len(instances) + 4):
        for instance in flops:
            states.setdefault(instance["name"], stored.get(instance["name"], 0))
        for _ in range(len(instances) + 1):
            before = dict(values)
            for instance in instances:
                cell = liberty[instance["kind"]]
                pins = {pin: values.get(bit) for pin, bit in instance["connections"].items()}
                flop = cell["flop"]
                if flop:
                    pins[flop["state"]] = states[instance["name"]]
                    pins[flop["inverse"]] = 1 - states[instance["name"]]
                for pin, function in cell["functions"].items():
                    bit = instance["connections"].get(pin)
                    if isinstance(bit, int):
                        try:
                            values[bit] = evaluate(function, pins)
                        except NetlistError:
                            values.pop(bit, None)
            if values == before:
                break
        changed = False
        for instance in flops:
            flop = liberty[instance["kind"]]["flop"]
            pins = {pin: values.get(bit) for pin, bit in instance["connections"].items()}
            if reset:
                try:
                    cleared = flop["clear"] and evaluate(flop["clear"], pins)
                    preset = flop["preset"] and evaluate(flop["preset"], pins)
                except NetlistError:
                    continue
                if not cleared and not preset:
                    raise NetlistError(f"flop {instance['name']} is neither cleared nor preset in reset")
                state = 0 if cleared else 1
            elif instance["name"] in stored:
                continue
            else:
                try:
                    state = evaluate(flop["next_state"], pins)
                except NetlistError:
                    continue
            if states[instance["name"]] != state:
                states[instance["name"]] = state
                changed = True
        if not changed and all(bit in values for instance in instances
                               for bit in instance["connections"].values() if isinstance(bit, int)):
            return values, states
    raise NetlistError("the logic does not settle to one state")


def level(value):
    if value == "0":
        return str(MARGIN)
    if value == "1":
        return f"vdd-{MARGIN}"
    return f"{MARGIN}+(vdd-{2 * MARGIN})*{value}"


def state_nodesets(instances, ports, names, kit, liberty, prefix, words, ties, reset, keep=None):
    """Nodesets of every inner net and flop storage node of the held state and, with reset, the reset state.

    words maps a bus to the parameter of its word, ties a single-bit input to its level, and reset is
    (input, parameter) or None. A net may follow one bit of one word, or none. With keep, each storage
    node also gets a keeper to its held level that is on while that parameter is 1.
    """
    for instance in instances:
        if instance["kind"] not in liberty:
            raise NetlistError(f"no Liberty cell {instance['kind']}")
    drivers = {}
    for instance in instances:
        for pin in liberty[instance["kind"]]["functions"]:
            bit = instance["connections"].get(pin)
            if isinstance(bit, int):
                drivers[bit] = (instance, pin)

    # flops behind the outputs
    owners = {}
    for port in ports:
        if port["direction"] != "output":
            continue
        if port["bus"] not in words:
            raise NetlistError(f"no word parameter for output {port['name']}")
        bit, inverted, seen = port["bit"], False, set()
        while True:
            if bit not in drivers or bit in seen:
                raise NetlistError(f"output {port['name']} is not driven by a flop through buffers and inverters")
            seen.add(bit)
            instance, pin = drivers[bit]
            cell = liberty[instance["kind"]]
            function = cell["functions"][pin]
            if cell["flop"] and function in (cell["flop"]["state"], cell["flop"]["inverse"]):
                inverted ^= function == cell["flop"]["inverse"]
                break
            operand = re.fullmatch(r"(!?)\(?(\w+)\)?|!\((\w+)\)", function.replace(" ", ""))
            if not operand:
                raise NetlistError(f"output {port['name']} passes {instance['kind']} ({pin} = {function})")
            inverted ^= bool(operand.group(1)) or bool(operand.group(3))
            bit = instance["connections"].get(operand.group(2) or operand.group(3))
        owners[instance["name"]] = (words[port["bus"]], port["index"], inverted)

    # each word bit alone
    inputs = [port for port in ports if port["direction"] == "input"]
    for port in inputs:
        if port["bus"] not in words and port["name"] not in ties and (not reset or port["name"] != reset[0]):
            raise NetlistError(f"input {port['name']} has no word, level or reset")
    parameters = sorted({(words[port["bus"]], port["index"]) for port in ports if port["bus"] in words})

    def solve(word_bits, resetting):
        given = {}
        for port in inputs:
            if port["name"] in ties:
                given[port["bit"]] = ties[port["name"]]
            elif reset and port["name"] == reset[0]:
                given[port["bit"]] = 0 if resetting else 1
            else:
                given[port["bit"]] = int((words[port["bus"]], port["index"]) in word_bits)
        stored = {name: int((parameter, index) in word_bits) ^ inverted
                  for name, (parameter, index, inverted) in owners.items()}
        return settle(instances, liberty, given, stored, resetting)

    def follow(resetting):
        base_values, base_states = solve(set(), resetting)
        nets = {bit: (value, []) for bit, value in base_values.items()}
        states = {name: (value, []) for name, value in base_states.items()}
        for parameter in parameters:
            values, flops = solve({parameter}, resetting)
            for bit, value in values.items():
                if value != base_values[bit]:
                    nets[bit][1].append(parameter)
            for name, value in flops.items():
                if value != base_states[name]:
                    states[name][1].append(parameter)
        every, _ = solve(set(parameters), resetting)
        for bit, (value, follows) in nets.items():
            if len(follows) > 1 or every[bit] != value ^ len(follows):
                raise NetlistError(f"net {names.get(bit, bit)} depends on more than one word bit")

        def expression(value, follows):
            if not follows:
                return str(value)
            parameter, index = follows[0]
            return f"bit({parameter},{index})" if value == 0 else f"(1-bit({parameter},{index}))"

        return ({bit: expression(*entry) for bit, entry in nets.items()},
                {name: expression(*entry) for name, entry in states.items()})

    held_nets, held_states = follow(False)
    reset_nets, reset_states = follow(True) if reset else (held_nets, held_states)

    def value(held, resetting):
        if held == resetting:
            return f"{{{level(held)}}}"
        return f"{{{reset[1]}*({level(resetting)})+(1-{reset[1]})*({level(held)})}}"

    def invert(expression):
        if expression in ("0", "1"):
            return str(1 - int(expression))
        if expression.startswith("(1-"):
            return expression[3:-1]
        return f"(1-{expression})"

    def target(expression):
        return {"0": "0", "1": "vdd"}.get(expression, f"vdd*{expression}")

    lines = []
    keepers = []
    port_bits = {port["bit"] for port in ports}
    for bit in sorted(held_nets):
        if bit not in port_bits:
            lines.append(f".nodeset v({prefix}.{names[bit]})={value(held_nets[bit], reset_nets[bit])}")
    for instance in instances:
        cell = liberty[instance["kind"]]
        if not cell["flop"]:
            continue
        pin = next(pin for pin, function in cell["functions"].items() if function == cell["flop"]["state"])
        nodes = []
        for node, flip in storage_nodes(kit[instance["kind"]], pin):
            held, resetting = held_states[instance["name"]], reset_states[instance["name"]]
            if flip:
                held, resetting = invert(held), invert(resetting)
            path = f"{prefix}.{instance['name']}.{node.lower()}"
            nodes.append(f"v({path})={value(held, resetting)}")
            if keep:
                keepers.append(f"bkeep_{instance['name']}_{node.lower()} {path} 0 "
                               f"i={keep}*(v({path})-{target(held)})/{KEEPER_OHMS}")
        lines.append(".nodeset " + " ".join(nodes))
    return lines + keepers


def pairs(entries, option):
    found = {}
    for entry in entries:
        name, _, value = entry.partition("=")
        if not name or not value:
            raise NetlistError(f"{option} takes NAME=VALUE, not {entry}")
        found[name] = value
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yosys JSON netlist to a SPICE subcircuit on the kit's cells")
    parser.add_argument("netlist")
    parser.add_argument("kit", help="the kit's standard-cell SPICE file")
    parser.add_argument("out")
    parser.add_argument("--top", default="tune_reg")
    parser.add_argument("--liberty", help="the Liberty of the cells, for --state")
    parser.add_argument("--state", help="write nodesets that hold the output words here")
    parser.add_argument("--instance", default="xtop.xlogic", help="path of the subcircuit in the bench")
    parser.add_argument("--word", action="append", default=[], help="BUS=PARAMETER, the word on a bus")
    parser.add_argument("--tie", action="append", default=[], help="INPUT=0 or 1, an input held at a level")
    parser.add_argument("--reset", help="INPUT=PARAMETER, the reset input and the parameter that asserts it")
    parser.add_argument("--keep", help="parameter that turns the keepers of the held words on")
    args = parser.parse_args(argv)

    try:
        module = read_module(args.netlist, args.top)
        kit = read_kit(args.kit)
        text, instances, ports, names = convert(module, kit, args.top)
        state = None
        if args.state:
            if not args.liberty:
                raise NetlistError("--state needs --liberty")
            words = pairs(args.word, "--word")
            ties = {name: int(level) for name, level in pairs(args.tie, "--tie").items() if level in ("0", "1")}
            if len(ties) != len(args.tie):
                raise NetlistError("--tie takes INPUT=0 or INPUT=1")
            reset = tuple(pairs([args.reset], "--reset").popitem()) if args.reset else None
            liberty = liberty_cells(args.liberty, {instance["kind"] for instance in instances})
            state = state_nodesets(instances, ports, names, kit, liberty, args.instance, words, ties, reset,
                                   args.keep)
    except NetlistError as error:
        sys.exit(f"top_netlist: {error}")

    header = f"* {args.top} on the kit's standard cells, written by tools/top_netlist.py from {args.netlist}\n"
    with open(args.out, "w") as handle:
        handle.write(header + text)
    print(f"top_netlist: {args.top} with {len(instances)} cells of {len({i['kind'] for i in instances})} kinds in {args.out}")
    if state is not None:
        with open(args.state, "w") as handle:
            handle.write(f"* operating point of {args.instance} at the words, written by tools/top_netlist.py from {args.netlist}\n")
            handle.write("\n".join(state) + "\n")
        print(f"top_netlist: {len(state)} nodeset and keeper lines in {args.state}")


if __name__ == "__main__":
    main()
