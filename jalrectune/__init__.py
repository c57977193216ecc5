"""jalrectune: benches, measurements and command-line tools of the harvester macro."""
