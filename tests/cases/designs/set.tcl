set x 1; dict create
