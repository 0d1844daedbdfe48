kit tapcell
