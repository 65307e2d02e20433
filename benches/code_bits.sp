*-------------------------------------------------------------------------------
* code_bits.sp  Bit k of a trim code, for decks that take the code
*-------------------------------------------------------------------------------
.func bit(c, k) {floor(c/pwr(2, k)) - 2*floor(c/pwr(2, k+1))}
