"""Three-valued logic of a cell's state group, to know what every output must show after a sequence."""

import re

from . import EmberError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class LogicError(EmberError):
    pass


def _tokens(text):
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            break
        name, constant, symbol = match.groups()
        position = match.end()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif symbol.strip():
            if symbol not in "!'&*|+^()":
                raise LogicError(f"function {text!r}: unexpected {symbol!r}")
            tokens.append(("op", symbol))
    return tokens


class Expression:
    """A Liberty function string: ! and ' invert, & * and juxtaposition are AND, | + are OR, ^ is XOR."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        if not self.tokens:
            raise LogicError(f"function {text!r} is empty")
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise LogicError(f"function {text!r} does not parse past token {self.position + 1}")

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _or(self):
        node = self._xor()
        while self._peek() in (("op", "|"), ("op", "+")):
            self.position += 1
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == ("op", "^"):
            self.position += 1
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._unary()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self.position += 1
            elif not (kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "("))):
                return node
            node = ("and", node, self._unary())

    def _unary(self):
        kind, value = self._peek()
        if (kind, value) == ("op", "!"):
            self.position += 1
            node = ("not", self._unary())
        elif (kind, value) == ("op", "("):
            self.position += 1
            node = self._or()
            if self._peek() != ("op", ")"):
                raise LogicError(f"function {self.text!r}: unbalanced parentheses")
            self.position += 1
        elif kind == "name":
            self.position += 1
            node = ("name", value)
        elif kind == "const":
            self.position += 1
            node = ("const", value)
        else:
            raise LogicError(f"function {self.text!r}: expected a name or '(' at token {self.position + 1}")
        while self._peek() == ("op", "'"):
            self.position += 1
            node = ("not", node)
        return node

    def names(self, node=None):
        node = node or self.tree
        if node[0] == "name":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self.names(child) for child in node[1:]))

    def value(self, levels, node=None):
        """0, 1 or None (unknown) under `levels`, a dict of 0, 1 or None."""
        node = node or self.tree
        kind = node[0]
        if kind == "const":
            return node[1]
        if kind == "name":
            if node[1] not in levels:
                raise LogicError(f"function {self.text!r} names {node[1]}, which has no level")
            return levels[node[1]]
        if kind == "not":
            inner = self.value(levels, node[1])
            return None if inner is None else 1 - inner
        left, right = self.value(levels, node[1]), self.value(levels, node[2])
        if kind == "and":
            if left == 0 or right == 0:
                return 0
            return None if None in (left, right) else 1
        if kind == "or":
            if left == 1 or right == 1:
                return 1
            return None if None in (left, right) else 0
        return None if None in (left, right) else left ^ right


LEVEL = {"L": 0, "H": 1}


class CellLogic:
    """The stored state of a latch or flop, stepped through the input sequences of cells.toml.

    A model group (as written for a latch, ff or the clock gate's internal latch) and the output
    functions are all it needs. Unknown levels propagate as None.
    """

    def __init__(self, name, kind, group, outputs, inputs):
        if kind not in ("latch", "ff"):
            raise LogicError(f"{name}: state group {kind!r} is neither latch nor ff")
        self.name, self.kind, self.inputs = name, kind, list(inputs)
        self.state_names = list(group["state"])
        if len(self.state_names) != 2:
            raise LogicError(f"{name}: the state group needs two variables, not {self.state_names}")
        keys = ("data_in", "enable") if kind == "latch" else ("next_state", "clocked_on")
        missing = [key for key in keys if key not in group]
        if missing:
            raise LogicError(f"{name}: the {kind} group lacks {', '.join(missing)}")
        self.data = Expression(group[keys[0]])
        self.control = Expression(group[keys[1]])
        self.clear = Expression(group["clear"]) if "clear" in group else None
        self.preset = Expression(group["preset"]) if "preset" in group else None
        self.both = tuple(group.get(key, "") for key in ("clear_preset_var1", "clear_preset_var2"))
        self.outputs = {pin: Expression(function) for pin, function in outputs.items()}
        known = set(self.inputs) | set(self.state_names)
        for expression in [self.data, self.control, self.clear, self.preset, *self.outputs.values()]:
            if expression is not None and not expression.names() <= known:
                unknown = expression.names() - known
                raise LogicError(f"{name}: function {expression.text!r} names {', '.join(sorted(unknown))}, "
                                 f"neither an input nor a state variable")

    def asserted(self, levels):
        clear = self.clear.value(levels) if self.clear else 0
        preset = self.preset.value(levels) if self.preset else 0
        return clear, preset

    def _forced(self, levels, state):
        clear, preset = self.asserted(levels)
        if clear == 1 and preset == 1:
            # N, T and X (or a missing variable) leave the state unknown
            return tuple(LEVEL.get(value) for value in self.both)
        if clear == 1:
            return (0, 1)
        if preset == 1:
            return (1, 0)
        if clear is None or preset is None:
            return (None, None)
        return state

    def step(self, before, after, state):
        """The state after the inputs move from `before` to `after` (dicts of pin levels)."""
        old = {**before, self.state_names[0]: state[0], self.state_names[1]: state[1]}
        new = {**after, self.state_names[0]: state[0], self.state_names[1]: state[1]}
        if self.kind == "latch":
            if self.control.value(new) == 1:
                data = self.data.value(new)
                state = (data, None if data is None else 1 - data)
            elif self.control.value(new) is None:
                state = (None, None)
        else:
            clock_before, clock_after = self.control.value(old), self.control.value(new)
            if clock_before == 0 and clock_after == 1:
                changed = [pin for pin in self.data.names() if pin in self.inputs and before[pin] != after[pin]]
                if changed:
                    raise LogicError(f"{self.name}: the clock edge and {', '.join(changed)} move in one step, "
                                     "so the captured value is not defined")
                data = self.data.value(old)
                state = (data, None if data is None else 1 - data)
            elif None in (clock_before, clock_after):
                state = (None, None)
        levels = {**after, self.state_names[0]: state[0], self.state_names[1]: state[1]}
        return self._forced(levels, state)

    def settle(self, levels, state=(None, None)):
        """The state held at rest under `levels`, with no edge: an open latch follows its data."""
        values = {**levels, self.state_names[0]: state[0], self.state_names[1]: state[1]}
        if self.kind == "latch" and self.control.value(values) == 1:
            data = self.data.value(values)
            state = (data, None if data is None else 1 - data)
        return self._forced({**levels, self.state_names[0]: state[0], self.state_names[1]: state[1]}, state)

    def run(self, sequence):
        """Levels and state after each step of a cells.toml sequence ({pin: (level, mark)} steps).

        Every input starts low and the first step's levels hold from time zero, so the first step
        makes no edge.
        """
        if not sequence:
            raise LogicError(f"{self.name}: empty sequence")
        levels = {pin: 0 for pin in self.inputs}
        for pin, (level, _) in sequence[0].items():
            levels[pin] = level
        state = self.settle(levels)
        trace = [(dict(levels), state)]
        for step in sequence[1:]:
            after = dict(levels)
            for pin, (level, _) in step.items():
                after[pin] = level
            state = self.step(levels, after, state)
            levels = after
            trace.append((dict(levels), state))
        return trace

    def output_levels(self, levels, state):
        values = {**levels, self.state_names[0]: state[0], self.state_names[1]: state[1]}
        return {pin: expression.value(values) for pin, expression in self.outputs.items()}
