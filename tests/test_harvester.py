from hiplux import harvester


def test_stop_sequence_deletes_each_stop_by_its_entry_number():
    first, rest = harvester.stop_script(("v(a)", "v(b)"), ["v(a) > 1", ("let t = 2", "v(b) < 1"), "v(a) < 1"])
    assert first == "stop when v(a) > 1\n"
    lines = rest.splitlines()
    # two saves are entries 1 and 2, so the stops are entries 3, 4 and 5
    assert lines.index("delete 3") < lines.index("let t = 2") < lines.index("stop when v(b) < 1")
    assert lines.index("stop when v(b) < 1") < lines.index("delete 4") < lines.index("stop when v(a) < 1")
    assert "delete 5" not in lines
    assert lines.count("resume") == 2


def test_no_stops_leaves_the_transient_alone():
    assert harvester.stop_script(("v(a)",), []) == ("", "")


def test_a_single_condition_is_one_stop():
    deck_stops = harvester.stop_script(("v(a)",), ["v(a) > 1"])
    assert deck_stops == ("stop when v(a) > 1\n", "")
