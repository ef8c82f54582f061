/work/wt-mon/target/release/deps/puktrip-0b3a4f269f3ddd2e.d: src/lib.rs src/bench.rs src/cells/mod.rs src/cells/comp.rs src/cells/ladder.rs src/cells/monitor.rs src/cells/peak.rs src/cells/sensor.rs src/cells/tapsel.rs src/circuit.rs src/compare.rs src/comp_bench.rs src/equations.rs src/flow.rs src/hyst.rs src/iq.rs src/kit/mod.rs src/kit/layers.rs src/kit/rules.rs src/measure.rs src/netlist.rs src/report.rs src/restc.rs src/restc_study.rs src/sizer/mod.rs src/sizer/comp.rs src/sizer/ladder.rs src/sizer/peak.rs src/sizer/tapsel.rs src/spec.rs src/startup.rs src/stage.rs src/study.rs src/tapsel_bench.rs src/tiler/mod.rs src/tiler/gds.rs src/tiler/geometry.rs src/tiler/lef.rs src/tiler/mos.rs src/tiler/ring.rs src/tiler/via.rs src/tiler/block.rs src/tiler/comp.rs src/tiler/res.rs src/tiler/route.rs src/tiler/views.rs src/wiring.rs src/../derive/peak.txt

/work/wt-mon/target/release/deps/libpuktrip-0b3a4f269f3ddd2e.rlib: src/lib.rs src/bench.rs src/cells/mod.rs src/cells/comp.rs src/cells/ladder.rs src/cells/monitor.rs src/cells/peak.rs src/cells/sensor.rs src/cells/tapsel.rs src/circuit.rs src/compare.rs src/comp_bench.rs src/equations.rs src/flow.rs src/hyst.rs src/iq.rs src/kit/mod.rs src/kit/layers.rs src/kit/rules.rs src/measure.rs src/netlist.rs src/report.rs src/restc.rs src/restc_study.rs src/sizer/mod.rs src/sizer/comp.rs src/sizer/ladder.rs src/sizer/peak.rs src/sizer/tapsel.rs src/spec.rs src/startup.rs src/stage.rs src/study.rs src/tapsel_bench.rs src/tiler/mod.rs src/tiler/gds.rs src/tiler/geometry.rs src/tiler/lef.rs src/tiler/mos.rs src/tiler/ring.rs src/tiler/via.rs src/tiler/block.rs src/tiler/comp.rs src/tiler/res.rs src/tiler/route.rs src/tiler/views.rs src/wiring.rs src/../derive/peak.txt

/work/wt-mon/target/release/deps/libpuktrip-0b3a4f269f3ddd2e.rmeta: src/lib.rs src/bench.rs src/cells/mod.rs src/cells/comp.rs src/cells/ladder.rs src/cells/monitor.rs src/cells/peak.rs src/cells/sensor.rs src/cells/tapsel.rs src/circuit.rs src/compare.rs src/comp_bench.rs src/equations.rs src/flow.rs src/hyst.rs src/iq.rs src/kit/mod.rs src/kit/layers.rs src/kit/rules.rs src/measure.rs src/netlist.rs src/report.rs src/restc.rs src/restc_study.rs src/sizer/mod.rs src/sizer/comp.rs src/sizer/ladder.rs src/sizer/peak.rs src/sizer/tapsel.rs src/spec.rs src/startup.rs src/stage.rs src/study.rs src/tapsel_bench.rs src/tiler/mod.rs src/tiler/gds.rs src/tiler/geometry.rs src/tiler/lef.rs src/tiler/mos.rs src/tiler/ring.rs src/tiler/via.rs src/tiler/block.rs src/tiler/comp.rs src/tiler/res.rs src/tiler/route.rs src/tiler/views.rs src/wiring.rs src/../derive/peak.txt

src/lib.rs:
src/bench.rs:
src/cells/mod.rs:
src/cells/comp.rs:
src/cells/ladder.rs:
src/cells/monitor.rs:
src/cells/peak.rs:
src/cells/sensor.rs:
src/cells/tapsel.rs:
src/circuit.rs:
src/compare.rs:
src/comp_bench.rs:
src/equations.rs:
src/flow.rs:
src/hyst.rs:
src/iq.rs:
src/kit/mod.rs:
src/kit/layers.rs:
src/kit/rules.rs:
src/measure.rs:
src/netlist.rs:
src/report.rs:
src/restc.rs:
src/restc_study.rs:
src/sizer/mod.rs:
src/sizer/comp.rs:
src/sizer/ladder.rs:
src/sizer/peak.rs:
src/sizer/tapsel.rs:
src/spec.rs:
src/startup.rs:
src/stage.rs:
src/study.rs:
src/tapsel_bench.rs:
src/tiler/mod.rs:
src/tiler/gds.rs:
src/tiler/geometry.rs:
src/tiler/lef.rs:
src/tiler/mos.rs:
src/tiler/ring.rs:
src/tiler/via.rs:
src/tiler/block.rs:
src/tiler/comp.rs:
src/tiler/res.rs:
src/tiler/route.rs:
src/tiler/views.rs:
src/wiring.rs:
src/../derive/peak.txt:
