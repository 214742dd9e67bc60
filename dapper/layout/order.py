# ==============================================================================
# order.py  Device order and diffusion sharing by CP-SAT
# ==============================================================================

import itertools
from dataclasses import dataclass

from ortools.sat.python import cp_model

SEED           = 1
BREAK_WEIGHT   = 10000
WIDTH_WEIGHT   = 100
SHARE_DISTANCE = 1
BREAK_DISTANCE = 3
TRACK_WEIGHT   = 10


class PlacementError(RuntimeError):
    pass


@dataclass
class Placed:
    device: object
    slot:   int
    flip:   bool

    @property
    def left(self):
        return _terminals(self.device, self.flip)[0]

    @property
    def right(self):
        return _terminals(self.device, self.flip)[1]

    @property
    def last(self):
        return self.slot + self.device.fingers - 1

    def fingers(self):
        """Each finger's slot and the nets left and right of it, from the left."""
        nets = (self.device.source, self.device.drain) if self.flip else (self.device.drain, self.device.source)
        return [(self.slot + i, nets[i % 2], nets[(i + 1) % 2]) for i in range(self.device.fingers)]


@dataclass
class Placement:
    rows:   dict
    slots:  int
    breaks: int
    key:    tuple = ()
    proven: bool = True


def _terminals(device, flip):
    """The nets at the left and right ends; an even number of fingers ends on the net it starts with."""
    first, second = (device.source, device.drain) if flip else (device.drain, device.source)
    return first, (first if device.fingers % 2 == 0 else second)


def place(cell, seed=SEED, exclude=(), slots=None, breaks_at_most=None):
    """Order each row, choosing flips, so that neighbours share diffusion.

    The search stops at a deterministic work limit, so a large cell may get an order that is
    legal but not proven least; Placement.proven says which. Each entry of exclude is an
    earlier result's (slot, flip) per device with the nets that it could not join;
    slots, where given, fixes the row length. With breaks_at_most the search stops at the
    first legal order within that many breaks, which is how further orders are tried.
    """
    model = cp_model.CpModel()
    devices = cell.devices
    count = len(devices)
    horizon = 3 * max(sum(d.fingers for d in devices if d.kind == kind) for kind in ("nfet", "pfet"))

    slot = [model.NewIntVar(0, horizon, f"slot_{d.name}") for d in devices]
    flip = [model.NewBoolVar(f"flip_{d.name}") for d in devices]
    rows = {kind: [i for i, d in enumerate(devices) if d.kind == kind] for kind in ("nfet", "pfet")}

    # each row is a path through its devices; a step is a shared contact or a break
    shared = []
    for members in rows.values():
        if not members:
            continue
        arcs = []
        for index in members:
            arcs.append((0, members.index(index) + 1, model.NewBoolVar("")))
            arcs.append((members.index(index) + 1, 0, model.NewBoolVar("")))
        for first in members:
            for second in members:
                if first == second:
                    continue
                join = model.NewBoolVar(f"share_{devices[first].name}_{devices[second].name}")
                gap = model.NewBoolVar(f"break_{devices[first].name}_{devices[second].name}")
                step = model.NewBoolVar("")
                model.Add(join + gap == 1).OnlyEnforceIf(step)
                model.Add(join + gap == 0).OnlyEnforceIf(step.Not())
                arcs.append((members.index(first) + 1, members.index(second) + 1, step))
                span = devices[first].fingers - 1
                model.Add(slot[second] == slot[first] + span + SHARE_DISTANCE).OnlyEnforceIf(join)
                model.Add(slot[second] >= slot[first] + span + BREAK_DISTANCE).OnlyEnforceIf(gap)

                # a shared contact needs equal widths and the same net facing
                left, right = devices[first], devices[second]
                allowed = []
                if left.finger_width == right.finger_width:
                    for flip_left in (False, True):
                        for flip_right in (False, True):
                            if _terminals(left, flip_left)[1] == _terminals(right, flip_right)[0]:
                                allowed.append((int(flip_left), int(flip_right)))
                if not allowed:
                    model.Add(join == 0)
                else:
                    choice = [model.NewBoolVar("") for _ in allowed]
                    for (f_left, f_right), chosen in zip(allowed, choice):
                        model.Add(flip[first] == f_left).OnlyEnforceIf(chosen)
                        model.Add(flip[second] == f_right).OnlyEnforceIf(chosen)
                    model.AddBoolOr(choice).OnlyEnforceIf(join)
                shared.append(join)
        model.AddCircuit(arcs)

    # Poly columns shared by nfet and pfet of one gate net. A column whose nfet and pfet have
    # different gate nets is split in the channel, which the track assignment keeps legal.
    for net in sorted({d.gate for d in devices}):
        n_side = [i for i in rows["nfet"] if devices[i].gate == net]
        p_side = [i for i in rows["pfet"] if devices[i].gate == net]
        if not n_side or not p_side:
            continue
        fewer, more = (n_side, p_side) if len(n_side) <= len(p_side) else (p_side, n_side)
        for index in fewer:
            aligned = []
            for other in more:
                same = model.NewBoolVar("")
                model.Add(slot[index] == slot[other]).OnlyEnforceIf(same)
                aligned.append(same)
            model.AddBoolOr(aligned)

    # breaks first, width second, then net spans and pin sides
    last = model.NewIntVar(0, horizon, "last")
    model.AddMaxEquality(last, [slot[i] + devices[i].fingers - 1 for i in range(count)])
    if slots is None:
        model.AddMinEquality(model.NewConstant(0), slot)
    else:
        model.Add(last == slots - 1)
    breaks = sum(max(len(m) - 1, 0) for m in rows.values()) - sum(shared)
    # a pin side puts one of the net's diffusion ends at that end of each row
    sides = []
    for net, side in sorted(cell.sides.items()):
        if side == "any":
            continue
        gated = [i for i, d in enumerate(devices) if d.gate == net]
        for kind, members in rows.items():
            ends = []
            for index in members:
                device = devices[index]
                for flipped, (left, right) in ((False, (device.drain, device.source)),
                                               (True, (device.source, device.drain))):
                    if (left if side == "left" else right) != net:
                        continue
                    end = model.NewBoolVar("")
                    model.Add(slot[index] == 0 if side == "left" else slot[index] == last).OnlyEnforceIf(end)
                    model.Add(flip[index] == int(flipped)).OnlyEnforceIf(end)
                    ends.append(end)
            if ends:
                model.AddBoolOr(ends)
        if not any(net in (d.drain, d.source) for d in devices):
            sides.extend(slot[i] if side == "left" else last - slot[i] for i in gated)

    # a pin on a met2 track draws one of its devices to the slot beside the track
    reaches = []
    for net, track in sorted(cell.tracks.items()):
        distances = []
        for index, device in enumerate(devices):
            if net not in (device.drain, device.gate, device.source):
                continue
            distance = model.NewIntVar(0, horizon + track, "")
            model.AddAbsEquality(distance, slot[index] - track)
            distances.append(distance)
        if not distances:
            raise PlacementError(f"{cell.name}: pin {net} on track {track} reaches no device")
        nearest = model.NewIntVar(0, horizon + track, f"track_{net}")
        model.AddMinEquality(nearest, distances)
        reaches.append(nearest)

    spans = []
    for net in sorted(cell.nets() - {"VPWR", "VGND", "VPB", "VNB"}):
        members = [slot[i] for i, d in enumerate(devices) if net in (d.drain, d.gate, d.source)]
        if len(members) < 2:
            continue
        low = model.NewIntVar(0, horizon, "")
        high = model.NewIntVar(0, horizon, "")
        model.AddMinEquality(low, members)
        model.AddMaxEquality(high, members)
        spans.append(high - low)
    if breaks_at_most is None:
        model.Minimize(BREAK_WEIGHT * breaks + WIDTH_WEIGHT * last + sum(spans) + sum(sides)
                       + TRACK_WEIGHT * sum(reaches))
    else:
        model.Add(breaks <= breaks_at_most)

    # Earlier results that did not route, each with the nets that could not be joined. A new order must
    # change the left-to-right sequence or a flip of the devices on those nets.
    for earlier, nets in exclude:
        involved = [i for i, d in enumerate(devices) if nets & {d.drain, d.gate, d.source}] or list(range(count))
        differs = [flip[i].Not() if earlier[i][1] else flip[i] for i in involved]
        for kind, members in rows.items():
            row = [i for i in involved if i in members]
            for first, second in itertools.combinations(row, 2):
                before = model.NewBoolVar("")
                model.Add(slot[first] < slot[second]).OnlyEnforceIf(before)
                model.Add(slot[first] > slot[second]).OnlyEnforceIf(before.Not())
                differs.append(before.Not() if earlier[first][0] < earlier[second][0] else before)
        model.AddBoolOr(differs)

    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_deterministic_time = 60.0
    status = solver.Solve(model)
    if status == cp_model.INFEASIBLE:
        return None
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise PlacementError(f"{cell.name}: CP-SAT found no order ({solver.StatusName(status)})")

    placed = {kind: sorted((Placed(devices[i], solver.Value(slot[i]), bool(solver.Value(flip[i])))
                            for i in members), key=lambda p: p.slot)
              for kind, members in rows.items()}
    key = tuple((solver.Value(slot[i]), bool(solver.Value(flip[i]))) for i in range(count))
    return Placement(placed, solver.Value(last) + 1, int(round(solver.Value(breaks))), key,
                     status == cp_model.OPTIMAL)
