import dataclasses

import pytest

from bilt.slices import cml_buffer


def devices(design):
    return [line.split()[0] for line in cml_buffer.circuit(design)]


def test_the_followers_and_pull_downs_are_repeated_instances():
    names = devices(cml_buffer.DESIGN)
    followers = [name for name in names if name.startswith("xqf")]
    pulldowns = [name for name in names if name.startswith("xrp")]
    assert len(followers) == 2 * cml_buffer.DESIGN.followers
    assert len(pulldowns) == 2 * cml_buffer.DESIGN.followers
    assert not any(" m=" in line for line in cml_buffer.circuit(cml_buffer.DESIGN))


def test_a_resistor_that_needs_two_segments_fails():
    with pytest.raises(ValueError, match="RT"):
        cml_buffer.circuit(dataclasses.replace(cml_buffer.DESIGN, tail=780.0))


def test_the_tail_resistor_of_the_fault_still_fits_one_segment():
    lengthened = dataclasses.replace(cml_buffer.DESIGN, tail=765.0)
    assert lengthened.resistor("RT").segments == 1
    assert lengthened.resistor("RT").segment_length > cml_buffer.DESIGN.resistor("RT").segment_length


def test_line_p_follows_in_p():
    assert cml_buffer.function(cml_buffer.DESIGN) == {"LINE_P": "IN_P", "LINE_N": "IN_N"}
    pair = {line.split()[0]: line.split()[1:4] for line in cml_buffer.circuit(cml_buffer.DESIGN)}
    # QP takes IN_P and pulls cn low, and cn drives the followers of LINE_N
    assert pair["xqp"][:2] == ["cn", "IN_P"]
    assert pair["xqfn0"][1:3] == ["cn", "LINE_N"]
    assert pair["xqfp0"][1:3] == ["cp", "LINE_P"]
