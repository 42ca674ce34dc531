# Test inputs

Every file here was typed for the tests and is a few lines long. None is the output of a run.

| files | stand for |
|---|---|
| wrdata_*.txt | ngspice `wrdata` files, good and broken |
| tian_*.sp | small decks with a known loop gain |
| flow_sta_*.txt | the lines that towchop/flow.py reads from its OpenSTA log of one corner |
| flow_route*.txt | the violation counts of the detailed router's log |
| flow_drc*_rpt.txt | the router's DRC report |
| logic_small.v | a small gate-level netlist in the form that Yosys writes |
