spancal reference core temperature coefficient

* ref_core alone: drive joined to the gate line, trim sources left open, swap low
vsup vdd 0 {vdd}
vswap swap 0 0
xcore vdd 0 gate gate s1 s2 swap vref ref_core

* the core has no start-up of its own, so each operating point starts near
* the running state, and tight tolerances hold VREF to a few uV
.options reltol=1e-6 abstol=1e-14 vntol=1e-8 itl1=2000
.nodeset v(gate)={vdd-0.9} v(vref)=0.6

.control
set num_threads=1
save v(vref)

* one operating point every 10 C from -40 to 100 C
let temps = vector(15) * 10 - 40
let vrefs = vector(15) * 0
let index = 0
while index < 15
  let tnow = temps[index]
  option temp=$&tnow
  op
  let vrefs[index] = v(vref)
  let index = index + 1
end

echo "core_tc: VREF from -40 to 100 C"
print temps vrefs
let vmin = vecmin(vrefs)
let vmax = vecmax(vrefs)
let vmean = mean(vrefs)
if vmin lt 0.5
  echo "core_tc: VREF below 0.5 V at some temperature, the core did not start"
  quit 1
end

* box coefficient over the 140 C span, and VREF at 30 C
let core_tc_ppm = (vmax - vmin) / vmean / 140 * 1e6
let core_vref_v = vrefs[7]
echo "core_tc_ppm = $&core_tc_ppm"
echo "core_vref_v = $&core_vref_v"
.endc
.end
