* Bilrot bench driver and the weakest reference
* 10 uA with 1 MOhm across iref, the weakest source that the datasheet allows. It starves the core by
* about 6 %, so the supply current decks feed the full 10 uA instead.
.include driver.spice
iref 0 iref dc 10u
rref iref 0 1meg
