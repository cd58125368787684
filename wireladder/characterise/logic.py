# ============================================================================
# logic.py  Liberty functions, side states and timing senses
# ============================================================================

import itertools
import re


class LogicError(Exception):
    pass


def variables(function):
    names = sorted(set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", function)))
    if not names:
        raise LogicError(f"function '{function}' names no pin")
    return names


def tokens(function):
    text = function.replace(" ", "").replace("\t", "")
    found = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[!&|^()]", text)
    if "".join(found) != text:
        raise LogicError(f"function '{function}' holds a character Liberty does not use here")
    return found


def evaluate(function, values):
    items = tokens(function)
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    def operand():
        token = peek()
        if token == "!":
            take()
            return 1 - operand()
        if token == "(":
            take()
            value = either()
            if take() != ")":
                raise LogicError(f"function '{function}' has an unclosed bracket")
            return value
        if token is None or not re.match(r"[A-Za-z_]", token):
            raise LogicError(f"function '{function}' is garbled near '{token}'")
        take()
        if token not in values:
            raise LogicError(f"function '{function}' names pin {token}, which has no value")
        return int(values[token]) & 1

    def both():
        value = operand()
        while peek() == "&":
            take()
            value &= operand()
        return value

    def differ():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = differ()
        while peek() == "|":
            take()
            value |= differ()
        return value

    try:
        result = either()
    except IndexError:
        raise LogicError(f"function '{function}' ends early")
    if position != len(items):
        raise LogicError(f"function '{function}' is garbled near '{peek()}'")
    return result


def side_states(function, pin):
    others = [name for name in variables(function) if name != pin]
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        low = evaluate(function, {**side, pin: 0})
        high = evaluate(function, {**side, pin: 1})
        if low != high:
            states.append((side, "positive_unate" if high > low else "negative_unate"))
    if not states:
        raise LogicError(f"pin {pin} never moves the output of '{function}'")
    return states


def when(side):
    return "&".join(name if bit else f"!{name}" for name, bit in side.items())


def sdf_cond(side):
    return " && ".join(f"{name} == 1'b{bit}" for name, bit in side.items())


def all_states(function):
    names = variables(function)
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]
