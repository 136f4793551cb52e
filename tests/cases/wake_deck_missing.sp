localise case: a deck whose include is missing
.include no_such_file.spice
.end
