* a capacitor whose value can't be read
.subckt tiny outp outn
C0 outp outn two
.ends tiny
