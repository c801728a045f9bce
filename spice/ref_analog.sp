* spancal reference analog top

.subckt ref_analog vdd vss vref swap sample strobe code4 code3 code2 code1 code0 half cmp ready

* reference core, op-amp output joined to the gate line
xcore vdd vss gate gate s1 s2 swap vref ref_core

* trim current into the op-amp sources
xtrim vdd vss gate code4 code3 code2 code1 code0 half s1 s2 ref_trimdac

* start-up on the gate line
xstart vdd vss gate ready ref_startup

* VREF held in state 0, weighed against VREF in state 1
xhold vdd vss vref sample held ref_hold
xcmp vdd vss vref held strobe cmp ref_comparator

.ends
