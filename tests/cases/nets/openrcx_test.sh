#!/usr/bin/env bash
# Tests of the OpenRCX comparison's DEF reader and table, on small inputs written here
#
# usage: tests/cases/nets/openrcx_test.sh, from the project root
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0
count=0

# Run a mode of openrcx.sh and compare its exit status and one line of its output with the expected ones
expect() {
    local name=$1 want=$2 line=$3
    shift 3
    count=$((count + 1))
    "$here/openrcx.sh" "$@" > "$work/$name.out" 2>&1
    local got=$?
    if [ "$got" -eq "$want" ] && grep -E -q -- "$line" "$work/$name.out"; then
        echo "pass $name (exit $got)"
    else
        echo "FAIL $name: exit $got, expected $want and a line matching '$line'"
        cat "$work/$name.out"
        failures=$((failures + 1))
    fi
}

# Write a DEF with net a on Metal2 from (0, 10) to (0, 0) um and net b beside it; the
# arguments are b's x and its two ends in nm
two_nets() {
    cat > "$work/$1.def" <<DEF
UNITS DISTANCE MICRONS 1000 ;
VIAS 1 ;
- v1
  + RECT Metal1 ( -145 -105 ) ( 145 105 )
  + RECT Via1 ( -95 -95 ) ( 95 95 )
  + RECT Metal2 ( -100 -145 ) ( 100 145 ) ;
END VIAS
NETS 2 ;
- a ( d X ) ( s A )
  + ROUTED Metal2 ( 0 10000 ) ( 0 0 )
    NEW Metal1 ( 0 0 ) v1
  + USE SIGNAL ;
- b ( e X ) ( t A )
  + ROUTED Metal2 ( $2 $3 ) ( $2 $4 )
  + USE SIGNAL ;
END NETS
DEF
    echo "$work/$1.def"
}

echo "== DEF pieces"
expect long_length 0 "^length long Metal1 2005.8000$" --pieces "$here/long.def"
expect coupled_run 0 "^run coupled Metal2 500.0000 0.2100 neighbour$" --pieces "$here/coupled.def"
expect branched_via2 0 "^via branched Via2$" --pieces "$here/branched.def"
expect right_ascending 0 "^run a Metal2 8.0000 0.2100 b$" --pieces "$(two_nets right_ascending 410 2000 12000)"
expect left_descending 0 "^run b Metal2 8.0000 0.2100 a$" --pieces "$(two_nets left_descending -410 12000 2000)"
expect inside_other 0 "^run a Metal2 3.0000 0.2100 b$" --pieces "$(two_nets inside_other 410 4000 7000)"
expect at_reach 0 "^run a Metal2 10.0000 0.5250 b$" --pieces "$(two_nets at_reach 725 0 10000)"
expect past_reach 0 "^length b Metal2 10.0000$" --pieces "$(two_nets past_reach 726 0 10000)"
if grep -q "^run" "$work/past_reach.out"; then
    echo "FAIL past_reach: a run beyond the coupling distance"
    failures=$((failures + 1))
fi
expect no_overlap 0 "^via a Via1$" --pieces "$(two_nets no_overlap 410 10000 12000)"
if grep -q "^run" "$work/no_overlap.out"; then
    echo "FAIL no_overlap: a run where the wires only touch end to end"
    failures=$((failures + 1))
fi
expect garbled_coordinate 1 "garbled_coordinate.def:14: \"4x0\" is not a whole number" --pieces "$(two_nets garbled_coordinate 4x0 0 10000)"
sed 's/( 410 0 ) ( 410 10000 )/( 410 0 ) ( 600 10000 )/' "$(two_nets crooked 410 0 10000)" > "$work/crooked_edited.def"
expect crooked 1 "crooked_edited.def:14: wire is not a straight piece" --pieces "$work/crooked_edited.def"
sed 's/NEW Metal1 ( 0 0 ) v1/NEW Metal1 ( 0 0 ) v9/' "$(two_nets unknown_via 410 0 10000)" > "$work/unknown_via_edited.def"
expect unknown_via 1 "unknown_via_edited.def:11: via v9 has no cut layer" --pieces "$work/unknown_via_edited.def"

echo "== table"
cat > "$work/figures.txt" <<FIGURES
openrcx p 115.1 114.9 84.9
rc p 100 100 100
openrcx q 85.1 50 0
extract q 100 40 0
rc q 20 20 0
FIGURES
expect past_above 0 "^p +diff +\+15.1%! +\+14.9% +-15.1%! +-0.1%$" --table "$work/figures.txt"
expect against_extract 0 "^q +diff +-14.9% +\+25.0%! +0% +\+25.0%!$" --table "$work/figures.txt"
printf '%s\n' "openrcx p 1 2 3" > "$work/no_rc.txt"
expect no_rc 1 "p: no rc figures" --table "$work/no_rc.txt"
printf '%s\n' "rc p 1 2 3" > "$work/no_openrcx.txt"
expect no_openrcx 1 "p: no openrcx figures" --table "$work/no_openrcx.txt"
printf '%s\n' "openrcx p 1 2 3" "rc p 1 2x 3" > "$work/garbled.txt"
expect garbled 1 "garbled.txt:2: garbled figures" --table "$work/garbled.txt"
printf '%s\n' "openrcx p 1 2 3" "rc p 1 2" > "$work/short_line.txt"
expect short_line 1 "short_line.txt:2: garbled figures" --table "$work/short_line.txt"
: > "$work/empty.txt"
expect empty 1 "no figures" --table "$work/empty.txt"
echo "$((count - failures)) passed, $failures failed"
exit $((failures > 0))
