.include $ROOT/benches/board_unloaded.spice

* LOAD
RLOAD LOAD 0 50
