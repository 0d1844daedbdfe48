
[routed]
odb = "build/block/6_final.odb"
gds = "build/block/6_final.gds"
