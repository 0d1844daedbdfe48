kit lef
