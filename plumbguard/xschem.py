# first lines of every schematic that the tool writes
HEADER = (
    "v {xschem version=3.4.7 file_version=1.2}",
    "G {}",
    "K {}",
    "V {}",
    "S {}",
    "E {}",
)
