* electrode, ammeter reads anodic current as positive
vel out eltop 0
rel eltop elmid 1k
cel elmid ret 100n
rleak elmid ret 1meg

.include "$ROOT/benches/return.inc"
