* Model library with an empty tt section, for decks that use no device model
.lib tt
.endl tt
