* spancal reference analog top

.subckt ref_analog vdd vss vref swap sample track strobe code4 code3 code2 code1 code0 half cmp ready

* reference core, op-amp output joined to the gate line
xcore vdd vss gate gate s1 s2 swap vref ref_core

* trim current into the op-amp sources
xtrim vdd vss gate code4 code3 code2 code1 code0 half s1 s2 ref_trimdac

* start-up on the gate line
xstart vdd vss gate ready ref_startup

* state 0 held and state 1 tracked on matched capacitors, weighed off the VREF node
xhold vdd vss vref sample track held tracked ref_hold
xcmp vdd vss tracked held strobe cmp ref_comparator

.ends
