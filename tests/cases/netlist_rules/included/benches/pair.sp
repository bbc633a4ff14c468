pair bench from a shared part
.include $ROOT/benches/pair.inc
.end
