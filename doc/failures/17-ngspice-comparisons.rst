Comparisons in ngspice's control language
=========================================

'let x = a > b' and 'ne' do not give 0 or 1 in ngspice, so the first decision checks miscounted.

The checks use explicit if blocks, tried once with a flipped expected value and once with a stuck clock.
