* codepins: a tune code's bits onto the code pins, for inclusion inside a .control block (the
* control language has no procedures; an .include inside a loop is read in place). In: the vector
* pins_code (0 to 63) and vsup (the supply, in the current or the const plot). Bit k of the code
* sets source vbk (benches/fixture.inc, or the deck's own vb5..vb0) to vsup for a one, 0 for a zero.
let pc = pins_code
let k5 = floor(pc/32)
let pc = pc - 32*k5
let k4 = floor(pc/16)
let pc = pc - 16*k4
let k3 = floor(pc/8)
let pc = pc - 8*k3
let k2 = floor(pc/4)
let pc = pc - 4*k2
let k1 = floor(pc/2)
let k0 = pc - 2*k1
let x5 = k5*vsup
let x4 = k4*vsup
let x3 = k3*vsup
let x2 = k2*vsup
let x1 = k1*vsup
let x0 = k0*vsup
alter vb5 dc = $&x5
alter vb4 dc = $&x4
alter vb3 dc = $&x3
alter vb2 dc = $&x2
alter vb1 dc = $&x1
alter vb0 dc = $&x0
