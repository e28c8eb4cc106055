from caulix import spice

LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
xslice.vbn                            0.398548
vdd#branch                           -0.0292

 Reference value :  0.00000e+00
"""


def test_operating_point_keeps_nodes_only():
    assert spice.operating_point(LOG) == {"vdd": 0.7, "xslice.vbn": 0.398548}


def test_operating_point_of_a_log_without_one_is_empty():
    assert spice.operating_point("Error: no such vector") == {}


def test_nodeset_card():
    card = spice.nodeset({"xslice.vbn": 0.398548, "xslice.cap": 0.35})
    assert card == ".nodeset v(xslice.vbn)=0.398548 v(xslice.cap)=0.35"
