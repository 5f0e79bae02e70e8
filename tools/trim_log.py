#!/usr/bin/env python3
"""Reduce a tester's count log to each part's frequency by code and its trim code."""

import argparse
import csv
import re
import sys
from fractions import Fraction

FIELDS = ("part", "code", "window", "f_ref_hz", "count")
CODE_BITS = 6
# 2.00 MHz plus half of a 0.8 % step
THRESHOLD_HZ = Fraction(2_008_000)
INTEGER = re.compile(r"[+-]?\d+", re.ASCII)
DECIMAL = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?", re.ASCII)


class LogError(Exception):
    """The log as a whole cannot be read."""


class PartError(Exception):
    """One part's rows are incomplete or inconsistent."""


def parse_integer(text, name, part, line):
    if not INTEGER.fullmatch(text.strip()):
        raise PartError(f"part {part}: {name} '{text}' on line {line} is not an integer")
    return int(text.strip())


def parse_number(text, name, part, line):
    if not DECIMAL.fullmatch(text.strip()):
        raise PartError(f"part {part}: {name} '{text}' on line {line} is not a number")
    return Fraction(text.strip())


def read_log(text, source):
    """Rows grouped by part, in the order the parts first appear: {part: [(line, row), ...]}."""
    if not text.strip():
        raise LogError(f"{source} is empty")
    # a tester writes whole lines, so a missing line end means the last count may be cut short
    if not text.endswith("\n"):
        raise LogError(f"{source} does not end with a line end, so its last line may be truncated")
    reader = csv.reader(text.splitlines())
    header = next(reader)
    names = [name.strip() for name in header]
    if sorted(names) != sorted(FIELDS):
        raise LogError(f"{source}: the header line is '{','.join(header)}', "
                       f"it must name the fields {','.join(FIELDS)} once each")
    parts = {}
    for row in reader:
        line = reader.line_num
        if not any(field.strip() for field in row):
            continue
        if len(row) != len(names):
            raise LogError(f"{source} line {line} has {len(row)} fields, not {len(names)}; "
                           "the log is truncated or garbled")
        record = dict(zip(names, row))
        part = record["part"].strip()
        if not part:
            raise LogError(f"{source} line {line} names no part")
        parts.setdefault(part, []).append((line, record))
    if not parts:
        raise LogError(f"{source} holds no counts")
    return parts


def part_frequencies(part, rows):
    """Frequency in Hz by code, from one part's rows."""
    counts = {}
    windows = set()
    references = set()
    for line, record in rows:
        code = parse_integer(record["code"], "code", part, line)
        if not 0 <= code < 1 << CODE_BITS:
            raise PartError(f"part {part}: code {code} on line {line} is outside 0 to {(1 << CODE_BITS) - 1}")
        window = parse_integer(record["window"], "window", part, line)
        if window <= 0:
            raise PartError(f"part {part}: window {window} on line {line} is not positive")
        reference = parse_number(record["f_ref_hz"], "f_ref_hz", part, line)
        if reference <= 0:
            raise PartError(f"part {part}: f_ref_hz {record['f_ref_hz'].strip()} on line {line} is not positive")
        count = parse_integer(record["count"], "count", part, line)
        if count <= 0:
            raise PartError(f"part {part}: count {count} at code {code} on line {line} shows no clk edges")
        windows.add(window)
        references.add(reference)
        if code in counts and counts[code][0] != count:
            raise PartError(f"part {part}: code {code} has count {counts[code][0]} on line {counts[code][1]} "
                            f"and {count} on line {line}")
        counts.setdefault(code, (count, line))

    if len(windows) > 1:
        raise PartError(f"part {part}: mixed windows {', '.join(str(w) for w in sorted(windows))}")
    if len(references) > 1:
        raise PartError(f"part {part}: mixed reference frequencies "
                        f"{', '.join(format_hz(r) for r in sorted(references))} Hz")
    window = windows.pop()
    reference = references.pop()
    return {code: count * reference / window for code, (count, _) in counts.items()}


def search_rule(part, frequencies, threshold=THRESHOLD_HZ):
    code = 0
    for bit in range(CODE_BITS - 1, -1, -1):
        trial = code | 1 << bit
        if trial not in frequencies:
            raise PartError(f"part {part}: no count at code {trial}, which the search needs at bit {bit}")
        if frequencies[trial] <= threshold:
            code = trial
    return code


def format_hz(value):
    return f"{float(value):.9g}"


def format_mhz(value):
    return f"{float(value) / 1e6:.7f}"


def reduce_log(parts):
    """({part: (frequencies, code)}, [messages]) for the parts that reduce and those that do not."""
    results = {}
    messages = []
    for part, rows in parts.items():
        try:
            frequencies = part_frequencies(part, rows)
            results[part] = (frequencies, search_rule(part, frequencies))
        except PartError as problem:
            messages.append(str(problem))
    return results, messages


def write_results(results, stream):
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(("part", "code", "frequency_mhz"))
    for part, (frequencies, _) in results.items():
        for code in sorted(frequencies):
            writer.writerow((part, code, format_mhz(frequencies[code])))
    stream.write("\n")
    writer.writerow(("part", "trim_code", "frequency_mhz"))
    for part, (frequencies, code) in results.items():
        writer.writerow((part, code, format_mhz(frequencies[code]) if code in frequencies else ""))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reduce a tester count log to frequency by code and the trim code.")
    parser.add_argument("log", help="count log (CSV), or - for standard input")
    arguments = parser.parse_args(argv)

    try:
        if arguments.log == "-":
            parts = read_log(sys.stdin.read(), "standard input")
        else:
            with open(arguments.log, newline="") as stream:
                parts = read_log(stream.read(), arguments.log)
    except (OSError, UnicodeDecodeError, csv.Error, LogError) as problem:
        print(f"trim_log: {problem}", file=sys.stderr)
        return 2

    results, messages = reduce_log(parts)
    write_results(results, sys.stdout)
    for message in messages:
        print(f"trim_log: {message}", file=sys.stderr)
    return 1 if messages else 0


if __name__ == "__main__":
    sys.exit(main())
