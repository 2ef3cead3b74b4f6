Title of a deck with a missing include
.include no_such_file.spice
.end
