import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / 'build/extracted/dac_sink.spice'


def extracted_core():
    """Ports and device nets of the flat dac_sink extraction, read apart from the save-list writer."""
    if not EXTRACTED.is_file():
        pytest.fail(f'{EXTRACTED} is missing; run make first')
    text = re.sub(r'\n\+', ' ', EXTRACTED.read_text())
    match = re.search(r'^\.subckt\s+dac_sink\s+([^\n]*)\n(.*?)^\.ends', text, re.M | re.S | re.I)
    assert match, 'no .subckt dac_sink in the extraction'
    ports = {port.lower() for port in match[1].split()}
    nets = set()
    for line in match[2].splitlines():
        words = line.split()
        if not words or words[0][0] not in 'xXmM':
            continue
        model = next((word for word in words if word.startswith('sky130_fd_pr__')), None)
        if model is None:
            continue
        terminals = words[1:words.index(model)]
        nets.update(net.lower() for net in terminals)
    assert nets, 'the extraction holds no kit device'
    return ports, nets - ports


@pytest.mark.parametrize('bench, prefix', [('pulse', 'xdut.xcore'), ('core_stress', 'xcore')])
def test_save_list_covers_every_inner_net_of_the_extraction(bench, prefix):
    _, inner = extracted_core()
    saved = {line.strip().lower() for line in (ROOT / f'build/save/{bench}.spice').read_text().splitlines()}
    missing = sorted(net for net in inner if f'.save v({prefix}.{net})' not in saved)
    assert not missing, f'{len(missing)} nets of the extraction are not saved, first {missing[:5]}'


def test_extraction_is_flat_with_renamed_nets():
    _, inner = extracted_core()
    assert not any('/' in net for net in inner)
    assert any(net.startswith('xarray_') for net in inner)
