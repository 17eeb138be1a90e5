* HOLDS OF THE CAL DECKS
* Vhold sets vint - x, and its current is the Rtrim current.
Vhold hold xdut.x 0
Rhold xdut.vint hold 1m
* hg has no DC path with the reset open. It is held from 0.25 to 0.84 V as vint goes from 0.3 to 1.6 V,
* which spans the second buffer's range.
Bhghold hghold 0 V=0.25 + 0.45 * (v(xdut.vint) - 0.3)
Rhghold xdut.xper.hg hghold 1m
