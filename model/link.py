import json
from pathlib import Path

from model import receiver


def load_parameters(path):
    text = Path(path).read_text()
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not a parameter file ({error})") from None
    if not isinstance(parameters, dict):
        raise ValueError(f"{path}: not a parameter file (no JSON object)")
    receiver.check(parameters)
    return parameters


def error_probabilities(level_dbm, parameters):
    # (0 decided with the carrier on, 1 decided with it off), zero offset, threshold at half the step
    return receiver.error_probabilities(level_dbm, parameters)


def received_bits(sent, level_dbm, parameters, rng):
    miss, false_one = error_probabilities(level_dbm, parameters)
    bits = []
    for bit in sent:
        if bit not in (0, 1):
            raise ValueError(f"sent bit {bit!r} is not 0 or 1")
        draw = rng.random()
        if bit == 1:
            bits.append(0 if draw < miss else 1)
        else:
            bits.append(1 if draw < false_one else 0)
    return bits
