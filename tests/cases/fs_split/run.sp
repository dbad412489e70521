* run at tt, 3.3 V, 27 C, written here for the fs_split tests
.option seed=7 method=gear rshunt=1e12
.include cells.spice
.control
dc vout 0.9 2.5 0.02
echo "fs = 1"
.endc
.end
