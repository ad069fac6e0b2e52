"""Reader for transient waveforms written by ngspice wrdata (wr_singlescale, wr_vecnames)."""

import math
import re

import numpy as np

MIN_POINTS = 16

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class WaveformError(ValueError):
    pass


def flat_names(text):
    """Probes of the testbench's fm_top instance as an extracted netlist names them: xdut.xcore.qap is
    xdut.xcore_qap there, and signoff writes them so into a plain deck."""
    return re.sub(r"(?<![\w.])(xdut\.)((?:x\w*\.)+)", lambda match: match[1] + match[2].replace(".", "_"), text)


def _number(token):
    if NUMBER.fullmatch(token):
        value = float(token)
        if math.isfinite(value):
            return value, None
        return None, f"{token!r} overflows to infinity"
    try:
        value = float(token)
    except ValueError:
        return None, f"{token!r} is not a number"
    if math.isfinite(value):
        return None, f"{token!r} is not a plain number"
    return None, f"{token!r} is not finite"


def _read_lines(path):
    try:
        with open(path, encoding="ascii") as stream:
            return stream.read().splitlines()
    except FileNotFoundError as error:
        raise WaveformError(f"{path}: no such file") from error
    except UnicodeDecodeError as error:
        raise WaveformError(f"{path}: not a text file ({error.reason} at byte {error.start})") from error
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from error


def load(path, names, scale="time"):
    """Return (scale, {name: values}) for the vectors asked for, matched case-insensitively and in
    either the schematic's or the extracted macro's spelling. The scale is the first column, time for a
    transient or v-sweep for a DC sweep, and must rise."""
    if isinstance(names, str):
        names = [names]
    names = list(names)

    lines = _read_lines(path)
    numbered = [(index + 1, line.split()) for index, line in enumerate(lines) if line.strip()]
    if not numbered:
        raise WaveformError(f"{path}: file is empty")

    # header
    header_line, header = numbered[0]
    if any(_number(token)[0] is not None for token in header):
        raise WaveformError(f"{path}: line {header_line} is data, expected a header of vector names "
                            "(was wr_vecnames set?)")
    if header[0].lower() != scale:
        raise WaveformError(f"{path}: first column is {header[0]!r}, expected {scale!r} "
                            "(another analysis, or wr_singlescale not set)")
    folded = [token.lower() for token in header]
    columns = {}
    for name in names:
        spellings = {name.lower(), flat_names(name).lower()}
        matches = [index for index, token in enumerate(folded) if token in spellings]
        if not matches:
            raise WaveformError(f"{path}: no vector {name!r} in header ({' '.join(header)})")
        if len(matches) > 1:
            raise WaveformError(f"{path}: vector {name!r} appears {len(matches)} times in header")
        columns[name] = matches[0]

    # data rows
    body = numbered[1:]
    if not body:
        raise WaveformError(f"{path}: header only, no data")
    rows = []
    for line_number, tokens in body:
        if len(tokens) != len(header):
            raise WaveformError(f"{path}: line {line_number} has {len(tokens)} columns, "
                                f"header has {len(header)}")
        row = []
        for column, token in enumerate(tokens):
            value, problem = _number(token)
            if problem:
                raise WaveformError(f"{path}: line {line_number}, column {header[column]}: {problem}")
            row.append(value)
        rows.append(row)
    data = np.array(rows, dtype=float)

    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(f"{path}: line {body[index][0]}: {scale} {time[index]:.12e} does not increase "
                            f"on {time[index - 1]:.12e}")
    if len(time) < MIN_POINTS:
        raise WaveformError(f"{path}: only {len(time)} points, at least {MIN_POINTS} needed")

    return time, {name: data[:, column].copy() for name, column in columns.items()}
