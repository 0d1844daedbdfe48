kit lib
