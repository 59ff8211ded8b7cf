* ----------------------------------------------------------------------------
* reference.spice  bench reference current with its pin and line
* ----------------------------------------------------------------------------
* Sunk by the channel from the deck's ref_supply node.
iref         ref_supply iref {iref}
rref         ref_supply iref 100g    $ output resistance of the reference
cref         iref vssa 1p            $ reference pin and its line
