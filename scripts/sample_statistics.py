#!/usr/bin/env python3
"""Worst sample, mean and sigma of each row and corner of signoff's spec/values.csv files."""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

COLUMNS = ('row', 'where', 'value', 'unit', 'netlist')
SAMPLE = re.compile(r'(\S+) sample (\d+)')


def read_samples(path):
    groups = {}
    with open(path, newline='') as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise ValueError(f'{path}: columns {reader.fieldnames}, not {",".join(COLUMNS)}')
        for line, entry in enumerate(reader, start=2):
            if None in entry or None in entry.values():
                raise ValueError(f'{path}:{line}: not {len(COLUMNS)} fields')
            match = SAMPLE.fullmatch(entry['where'] or '')
            if not match:
                raise ValueError(f'{path}:{line}: "{entry["where"]}" names no corner and sample')
            try:
                value = float(entry['value'])
            except (TypeError, ValueError):
                raise ValueError(f'{path}:{line}: value "{entry["value"]}" is not a number') from None
            if not math.isfinite(value):
                raise ValueError(f'{path}:{line}: value {value} is not finite')
            key = (entry['row'], match[1], entry['unit'], entry['netlist'])
            groups.setdefault(key, []).append((int(match[2]), value))
    if not groups:
        raise ValueError(f'{path}: no sample')
    return groups


def statistics(samples):
    values = [value for _, value in samples]
    mean = sum(values) / len(values)
    # Sample standard deviation (n - 1), as signoff prints it.
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    sample, worst = max(samples, key=lambda item: abs(item[1]))
    return {'count': len(values), 'worst': worst, 'sample': sample, 'mean': mean, 'sigma': sigma}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('values', nargs='+', help='spec/values.csv of a signoff sim run with samples')
    options = parser.parse_args(arguments)

    lines = ['| Row | Corner | Netlist | Samples | Worst | Worst sample | Mean | Sigma | Unit |',
             '|---|---|---|---|---|---|---|---|---|']
    for path in options.values:
        try:
            groups = read_samples(Path(path))
        except (OSError, ValueError) as error:
            sys.exit(f'sample_statistics: {error}')
        for (row, corner, unit, netlist), samples in groups.items():
            result = statistics(samples)
            lines.append(f'| {row} | {corner} | {netlist} | {result["count"]} | {result["worst"]:.4g} | '
                         f'{result["sample"]} | {result["mean"]:.4g} | {result["sigma"]:.4g} | {unit} |')
    print('\n'.join(lines))


if __name__ == '__main__':
    main()
