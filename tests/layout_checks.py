"""Matching, dummies and DC wire widths of the drawn core, read back from its GDS."""

import functools
import json
import math
import os
import subprocess
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "mixer_core.gds")
NETS = os.path.join(ROOT, "tests", "layout_nets.py")

# Largest DC current of any bench through each net and each clamp, mA
DC_NETS = {
    "vdd": 4.5,
    "i_p": 2.5, "i_n": 2.5, "q_p": 2.5, "q_n": 2.5,
    "ei_p": 2.0, "ei_n": 2.0, "eq_p": 2.0, "eq_n": 2.0,
}
CLAMP_MA = 0.6

# SG13G2 Process Specification, section 2.15 Maximum Current Densities (11 years
# at 105 C): mA per um of width, mA per cut
LIMIT = {"metal1": 1.0, "metal2": 2.0, "metal3": 2.0, "metal4": 2.0}
CUT_LIMIT = 0.4

SWITCHES_PER_QUAD = 4
INSTANCES_PER_SWITCH = 4


@functools.cache
def core():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python that imports klayout"
    assert os.path.isfile(GDS), f"{GDS} is missing; make layout writes it"
    result = subprocess.run([python, NETS, GDS], capture_output=True, text=True)
    assert result.returncode == 0, f"layout_nets.py failed:\n{result.stderr[-3000:]}"
    return Core(json.loads(result.stdout))


class Core:
    """Devices and nets of the layout, every membership taken from its metal connectivity."""

    def __init__(self, data):
        self.grid = data["grid_um"]
        self.nodes = data["nodes"]
        self.edges = data["edges"]
        self.labels = {int(net): names for net, names in data["labels"].items()}
        self.roots = data["roots"]
        self.npn = data["npn"]
        self.strips = data["strips"]
        for device in self.npn:
            device["nets"] = {pin: self.net_of(node) for pin, node in device["terminals"].items()}
        for strip in self.strips:
            assert len(strip["ends"]) == 2, f"rppd strip at {strip['centre']} has {len(strip['ends'])} heads"
            strip["nets"] = [self.net_of(node) for node in strip["ends"]]

    def net_of(self, node):
        assert node is not None, "a device pin lies on no metal"
        return self.nodes[node]["net"]

    def name(self, net):
        return "+".join(self.labels.get(net, [])) or f"unlabelled net {net}"

    def kind(self, device):
        c, b, e = (device["nets"][pin] for pin in "CBE")
        if c == b == e:
            return "dummy"
        return "clamp" if c == b else "switch"

    def devices(self, kind):
        return [device for device in self.npn if self.kind(device) == kind]

    def switch_of(self, device):
        return tuple(device["nets"][pin] for pin in "CBE")

    def quads(self):
        """Switch instances by quad: joined through shared collector or emitter nets."""
        parent = {}

        def find(net):
            parent.setdefault(net, net)
            while parent[net] != net:
                net = parent[net]
            return net

        switches = self.devices("switch")
        for device in switches:
            c, _, e = self.switch_of(device)
            parent[find(c)] = find(e)
        quads = defaultdict(list)
        for device in switches:
            quads[find(device["nets"]["C"])].append(device)
        return list(quads.values())

    def describe(self, switch):
        return "c={} b={} e={}".format(*(self.name(net) for net in switch))


def by_switch(quad, core):
    groups = defaultdict(list)
    for device in quad:
        groups[core.switch_of(device)].append(device)
    return groups


def collector_nets(quad, core):
    return {device["nets"]["C"] for device in quad}


def mean(points):
    return [sum(point[k] for point in points) / len(points) for k in range(2)]


def rounded(value, grid):
    return round(value / grid)


def test_two_quads_of_four_switches_of_four_instances():
    layout = core()
    quads = layout.quads()
    assert len(quads) == 2, f"{len(quads)} quads found"
    for quad in quads:
        groups = by_switch(quad, layout)
        assert len(groups) == SWITCHES_PER_QUAD, [layout.describe(switch) for switch in groups]
        for switch, devices in groups.items():
            assert len(devices) == INSTANCES_PER_SWITCH, f"{layout.describe(switch)}: {len(devices)} instances"


def test_switch_centroids():
    layout = core()
    for quad in layout.quads():
        centroids = {switch: mean([device["emitter"] for device in devices]) for switch, devices in by_switch(quad, layout).items()}
        first = next(iter(centroids.values()))
        for switch, centroid in centroids.items():
            apart = max(abs(centroid[k] - first[k]) for k in range(2))
            assert apart <= layout.grid, f"{layout.describe(switch)} centroid {centroid} is {apart:.3f} um from {first}"


def test_rows_and_columns_hold_each_switch_once():
    layout = core()
    for quad in layout.quads():
        for axis, what in ((1, "row"), (0, "column")):
            lines = defaultdict(list)
            for device in quad:
                lines[rounded(device["emitter"][axis], layout.grid)].append(layout.switch_of(device))
            assert len(lines) == SWITCHES_PER_QUAD, f"{len(lines)} {what}s in a quad"
            for place, switches in lines.items():
                assert len(set(switches)) == len(switches) == SWITCHES_PER_QUAD, \
                    f"{what} at {place * layout.grid:.3f} um holds {[layout.describe(switch) for switch in switches]}"


def frame_sites(quad, grid):
    """Cell centres of the ring of sites around a quad's array."""
    xs = sorted({rounded(device["centre"][0], grid) for device in quad})
    ys = sorted({rounded(device["centre"][1], grid) for device in quad})
    pitch_x = (xs[-1] - xs[0]) / (len(xs) - 1)
    pitch_y = (ys[-1] - ys[0]) / (len(ys) - 1)
    sites = []
    for i in range(-1, len(xs) + 1):
        for j in range(-1, len(ys) + 1):
            if 0 <= i < len(xs) and 0 <= j < len(ys):
                continue
            sites.append((round(xs[0] + i * pitch_x), round(ys[0] + j * pitch_y)))
    return sites


def test_every_frame_site_is_a_dummy():
    layout = core()
    dummies = {(rounded(device["centre"][0], layout.grid), rounded(device["centre"][1], layout.grid)): device
               for device in layout.devices("dummy")}
    framed = set()
    for quad in layout.quads():
        for site in frame_sites(quad, layout.grid):
            assert site in dummies, f"no dummy at {site[0] * layout.grid:.3f}, {site[1] * layout.grid:.3f} um"
            framed.add(site)
    assert len(framed) == len(dummies), f"{len(dummies) - len(framed)} dummies outside the quads' frames"


def test_rows_alternate_in_orientation():
    layout = core()
    for quad in layout.quads():
        sites = frame_sites(quad, layout.grid)
        devices = quad + [device for device in layout.devices("dummy")
                          if (rounded(device["centre"][0], layout.grid), rounded(device["centre"][1], layout.grid)) in sites]
        rows = defaultdict(set)
        for device in devices:
            rows[rounded(device["centre"][1], layout.grid)].add((device["mirrored"], device["angle"]))
        flips = [rows[y] for y in sorted(rows)]
        assert all(len(flip) == 1 for flip in flips), f"rows of mixed orientation: {flips}"
        assert all(flips[k] != flips[k + 1] for k in range(len(flips) - 1)), f"neighbouring rows alike: {flips}"


def test_shorted_devices_sit_on_vss_alone():
    layout = core()
    for device in layout.devices("dummy"):
        net = device["nets"]["C"]
        assert layout.labels.get(net) == ["vss"], \
            f"npn13G2 at {device['centre']} has all pins on {layout.name(net)}"
    for strip in layout.strips:
        if strip["nets"][0] == strip["nets"][1]:
            assert layout.labels.get(strip["nets"][0]) == ["vdd"], \
                f"dummy strip at {strip['centre']} sits on {layout.name(strip['nets'][0])}"


def test_load_centroids_and_dummy_strips():
    layout = core()
    for quad in layout.quads():
        resistors = defaultdict(list)
        for strip in layout.strips:
            far = set(strip["nets"]) & collector_nets(quad, layout)
            if far:
                assert len(set(strip["nets"])) == 2, f"strip at {strip['centre']} shorted to {layout.name(far.pop())}"
                resistors[far.pop()].append(strip)
        assert len(resistors) == 2, f"{len(resistors)} load resistors on one quad's collectors"
        (net_a, strips_a), (net_b, strips_b) = resistors.items()
        assert len(strips_a) == len(strips_b), f"{len(strips_a)} strips on {layout.name(net_a)}, {len(strips_b)} on {layout.name(net_b)}"
        centre_a = mean([strip["centre"] for strip in strips_a])
        centre_b = mean([strip["centre"] for strip in strips_b])
        apart = max(abs(centre_a[k] - centre_b[k]) for k in range(2))
        assert apart <= layout.grid, f"load centroids {centre_a} and {centre_b} are {apart:.3f} um apart"
        for strip in strips_a + strips_b:
            supply = set(strip["nets"]) - {net_a, net_b}
            assert len(supply) == 1 and layout.labels.get(supply.pop()) == ["vdd"], f"strip at {strip['centre']} is not fed from vdd"

        # a dummy strip on vdd one pitch beyond each end of the load
        xs = sorted(strip["centre"][0] for strip in strips_a + strips_b)
        pitch = min(b - a for a, b in zip(xs, xs[1:]))
        y = centre_a[1]
        for x in (xs[0] - pitch, xs[-1] + pitch):
            found = [strip for strip in layout.strips
                     if abs(strip["centre"][0] - x) <= layout.grid and abs(strip["centre"][1] - y) <= layout.grid]
            assert len(found) == 1 and found[0]["nets"][0] == found[0]["nets"][1], f"no dummy strip at {x:.3f}, {y:.3f} um"


def test_clamps_across_each_output_pair_placed_symmetrically():
    layout = core()
    clamps = layout.devices("clamp")
    for quad in layout.quads():
        outputs = collector_nets(quad, layout)
        pair = [device for device in clamps if {device["nets"]["C"], device["nets"]["E"]} == outputs]
        assert len(pair) == 2, f"{len(pair)} clamps across {[layout.name(net) for net in outputs]}"
        assert {device["nets"]["C"] for device in pair} == outputs, "both clamps conduct the same way"
        centre = mean([device["emitter"] for device in quad])[0]
        middle = (pair[0]["emitter"][0] + pair[1]["emitter"][0]) / 2
        assert abs(middle - centre) <= layout.grid, f"clamps centred at x = {middle:.3f} um, the quad at {centre:.3f} um"
    assert len(clamps) == 4, f"{len(clamps)} clamps"


def fill(budget, shares):
    """Most current through a wire that feeds a fraction of each group, with the net's budget
    going to the groups it feeds most of, each up to its own limit."""
    carried = 0.0
    for fraction, cap in sorted(shares, reverse=True):
        take = min(cap, budget)
        carried += fraction * take
        budget -= take
    return carried


def wire_currents(layout):
    """Design current through each node of the DC nets. A net's wiring must be a tree from
    its pin, a node carries what the devices beyond it draw, and the parallel instances of
    one switch or resistor share its current equally."""
    amps = {}
    for name, current in DC_NETS.items():
        roots = layout.roots.get(name, [])
        assert len(roots) == 1, f"{name} is labelled on {len(roots)} wires"
        amps[layout.net_of(roots[0])] = current

    def cap(nets):
        return min(amps.get(net, math.inf) for net in nets)

    terminals = defaultdict(list)
    for index, device in enumerate(layout.npn):
        kind = layout.kind(device)
        if kind == "dummy":
            continue
        group = ("clamp", index) if kind == "clamp" else ("switch", layout.switch_of(device))
        limit = CLAMP_MA if kind == "clamp" else cap([device["nets"]["C"], device["nets"]["E"]])
        for node in device["terminals"].values():
            terminals[node].append((group, limit))
    for strip in layout.strips:
        if strip["nets"][0] != strip["nets"][1]:
            group = ("resistor", tuple(sorted(strip["nets"])))
            for node in strip["ends"]:
                terminals[node].append((group, cap(strip["nets"])))

    neighbours = defaultdict(set)
    for low, high, _, _ in layout.edges:
        neighbours[low].add(high)
        neighbours[high].add(low)

    currents = {}
    feeders = {}
    for name in DC_NETS:
        root = layout.roots[name][0]
        net = layout.net_of(root)
        members = [node for node, item in enumerate(layout.nodes) if item["net"] == net]
        links = {tuple(sorted((node, other))) for node in members for other in neighbours[node]}
        assert len(links) == len(members) - 1, f"{name} has a loop in its wiring, so its currents can't be bounded"

        order, parent = [root], {root: None}
        for node in order:
            for other in neighbours[node]:
                if other not in parent:
                    parent[other] = node
                    order.append(other)
        fed = {node: defaultdict(int) for node in members}
        caps = {}
        for node in reversed(order):
            for group, limit in terminals[node]:
                fed[node][group] += 1
                caps[group] = limit
            if parent[node] is not None:
                for group, count in fed[node].items():
                    fed[parent[node]][group] += count
        totals = fed[root]
        for node in members:
            shares = [(count / totals[group], caps[group]) for group, count in fed[node].items()]
            currents[node] = amps[net] if node == root else min(amps[net], fill(amps[net], shares))
            feeders[node] = parent[node]
    return currents, feeders


def test_dc_wire_widths():
    layout = core()
    currents, _ = wire_currents(layout)
    narrow = []
    for node, current in currents.items():
        item = layout.nodes[node]
        if item["width"] is None:
            continue
        need = current / LIMIT[item["metal"]]
        if item["width"] < need - 1e-6:
            narrow.append(f"{layout.name(item['net'])}: {item['metal']} {item['width']:.3f} um wide at {item['box']} "
                          f"carries {current:.3f} mA and needs {need:.3f} um")
    assert not narrow, "\n".join(narrow)


def test_dc_via_cuts():
    layout = core()
    currents, feeders = wire_currents(layout)
    cuts = {tuple(sorted((low, high))): (drawn, kit) for low, high, drawn, kit in layout.edges}
    short = []
    for node, feeder in feeders.items():
        if feeder is None:
            continue
        drawn, kit = cuts[tuple(sorted((node, feeder)))]
        need = math.ceil(currents[node] / CUT_LIMIT - 1e-6)
        if drawn and drawn + kit < need:
            short.append(f"{layout.name(layout.nodes[node]['net'])}: {drawn + kit} cuts at {layout.nodes[node]['box']} "
                         f"carry {currents[node]:.3f} mA and need {need}")
    assert not short, "\n".join(short)
