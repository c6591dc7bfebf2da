import subprocess

import pytest

from apexcml import ROOT

RUBY = """
load "layout/template.rb"
begin
  puts(%s)
rescue => error
  puts "error: #{error.message}"
end
"""


def ruby(expression):
    result = subprocess.run(
        ["ruby", "-e", RUBY % expression], cwd=ROOT, capture_output=True, text=True, check=True
    )
    return result.stdout.strip()


@pytest.mark.parametrize("nodes", [1, 2, 4, 5])
def test_pair_sequence_meets_every_ordered_pair_once(nodes):
    walk = [int(word) for word in ruby(f"Apex.pair_sequence({nodes}).join(' ')").split()]
    pairs = list(zip(walk, walk[1:]))
    assert len(walk) == nodes * nodes + 1
    assert sorted(pairs) == [(i, j) for i in range(nodes) for j in range(nodes)]


@pytest.mark.parametrize("nodes", ["0", "-1", "2.5", "nil"])
def test_pair_sequence_refuses_a_bad_count(nodes):
    assert ruby(f"Apex.pair_sequence({nodes})").startswith("error: pair_sequence needs")


def test_width_on_the_grid_passes_and_one_step_off_fails():
    assert ruby("Apex.check_width(18.24).inspect") == "nil"
    assert ruby("Apex.check_width(18.25)").startswith("error: cell width 18.25")
    assert ruby("Apex.check_width(18.23)").startswith("error: cell width 18.23")
