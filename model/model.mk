# Channel model build
