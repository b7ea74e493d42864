# Studies of the library
