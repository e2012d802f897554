wake -- wake-up of pin_conveyor at +20 uA: PD release to a valid Z, the whole macro with its sequencer
.include $ROOT/benches/wake.inc
.end
