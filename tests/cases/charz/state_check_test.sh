#!/usr/bin/env bash
# Tests of the side state check's judge, Liberty lookup and report reader, and of a run with a stand-in gupi
#
# usage: tests/cases/charz/state_check_test.sh, from the project root with PDK_ROOT set
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
check=$here/state_check.sh
source "$here/../expect.sh"
# The stand-in gupis below hand lookup to this one
export REAL_GUPI=$(realpath "${GUPI:-build/cmake/gupi}")

# Find one more line in the output of an earlier expect
expect_in() {
    local name=$1 earlier=$2 line=$3
    count=$((count + 1))
    if grep -E -q -- "$line" "$work/$earlier.out"; then
        echo "pass $name (in the output of $earlier)"
    else
        echo "FAIL $name: no line matching '$line' in the output of $earlier"
        failures=$((failures + 1))
    fi
}

# Write a values file of the given rows
values() {
    local file=$work/$1.values
    shift
    local header="# cell pin output when_or_state input_edge output_edge slew_index load_index table_s ngspice_s"
    printf '%s\n' "$header swapped_state swapped_s" "$@" > "$file"
    echo "$file"
}

# Print a row of case NUMBER at point 5,LOAD with the table, run and swapped run in ps
row() {
    echo "cell_$1 A Y !B rise fall 5 $2 $3e-12 $4e-12 B $5e-12"
}

echo "== judge"
judge() { "$check" --judge "$@"; }
expect inside_above 0 "cell_1 +A->Y +!B +rise->fall 5,5 .* \+4\.99% ok .* caught$" \
    judge "$(values inside_above "$(row 1 5 104.99 100 150)")" 1
expect past_above 1 "\+5\.01% MISS" judge "$(values past_above "$(row 1 5 105.01 100 150)")" 1
expect inside_below 0 "-4\.99% ok" judge "$(values inside_below "$(row 1 5 95.01 100 150)")" 1
expect past_below 1 "-5\.01% MISS" judge "$(values past_below "$(row 1 5 94.99 100 150)")" 1
expect floor_inside_above 0 "\+6\.63% ok" judge "$(values floor_inside_above "$(row 1 5 31.99 30 50)")" 1
expect floor_past_above 1 "\+6\.70% MISS" judge "$(values floor_past_above "$(row 1 5 32.01 30 50)")" 1
expect floor_inside_below 0 "-6\.63% ok" judge "$(values floor_inside_below "$(row 1 5 28.01 30 50)")" 1
expect floor_past_below 1 "-6\.70% MISS" judge "$(values floor_past_below "$(row 1 5 27.99 30 50)")" 1
expect swap_past_below 0 "95\.20 +\+5\.04% caught$" judge "$(values swap_past_below "$(row 1 5 100 100 95.2)")" 1
expect swap_inside_below 1 "95\.30 +\+4\.93% within$" judge "$(values swap_inside_below "$(row 1 5 100 100 95.3)")" 1
expect swap_past_above 0 "105\.30 +-5\.03% caught$" judge "$(values swap_past_above "$(row 1 5 100 100 105.3)")" 1
expect swap_inside_above 1 "105\.20 +-4\.94% within$" judge "$(values swap_inside_above "$(row 1 5 100 100 105.2)")" 1
expect swap_floor_past 0 "27\.90 +\+7\.53% caught$" judge "$(values swap_floor_past "$(row 1 5 30 30 27.9)")" 1
expect swap_floor_inside 1 "28\.10 +\+6\.76% within$" judge "$(values swap_floor_inside "$(row 1 5 30 30 28.1)")" 1
expect swap_within_message 1 "^FAIL case cell_1 A !B rise: the swapped state lies within 5% or 2 ps at every point" \
    judge "$(values swap_within_message "$(row 1 5 100 100 101)")" 1
expect caught_second 0 "^PASS all 1 cases" \
    judge "$(values caught_second "$(row 1 5 100 100 101)" "$(row 1 0 30 30 20)")" 1
expect caught_first 0 "^PASS all 1 cases" \
    judge "$(values caught_first "$(row 1 0 30 30 20)" "$(row 1 5 100 100 101)")" 1
expect caught_nowhere 1 "FAIL 0 misses, 0 missing values, 0 garbled rows and 1 swaps" \
    judge "$(values caught_nowhere "$(row 1 0 30 30 29)" "$(row 1 5 100 100 101)")" 1
expect miss_beside_caught 1 "FAIL 1 misses" \
    judge "$(values miss_beside_caught "$(row 1 0 30 33 20)" "$(row 1 5 100 100 150)")" 1
expect worst_second 0 "worst error of a table against its run: -4\.00% \(-4\.00 ps\) at cell_2 A !B rise at 5,5" \
    judge "$(values worst_second "$(row 1 5 103 100 150)" "$(row 2 5 96 100 150)")" 2
expect worst_first 0 "worst error of a table against its run: -4\.00% \(-4\.00 ps\) at cell_1 A !B rise at 5,5" \
    judge "$(values worst_first "$(row 1 5 96 100 150)" "$(row 2 5 103 100 150)")" 2
expect no_run_value 1 "cell_1 +A->Y .* MISS .* no value, see the run above" \
    judge "$(values no_run_value "cell_1 A Y !B rise fall 5 5 1e-10 none B 1.5e-10")" 1
expect no_table_value 1 "FAIL 0 misses, 1 missing values" \
    judge "$(values no_table_value "cell_1 A Y !B rise fall 5 5 none 1e-10 B 1.5e-10")" 1
expect no_swapped_value 1 "none +no value$" \
    judge "$(values no_swapped_value "cell_1 A Y !B rise fall 5 5 1e-10 1e-10 B none")" 1
expect_in no_swapped_case no_swapped_value "^FAIL case cell_1 A !B rise: no swapped state was judged$"
expect garbled_number 1 "garbled_number.values:2: garbled row, field 10 \"1\.0x-10\"" \
    judge "$(values garbled_number "cell_1 A Y !B rise fall 5 5 1e-10 1.0x-10 B 1.5e-10")" 1
expect garbled_swapped 1 "garbled row, field 12 \"-1\.5e-10\" is not a positive number" \
    judge "$(values garbled_swapped "cell_1 A Y !B rise fall 5 5 1e-10 1e-10 B -1.5e-10")" 1
expect short_row 1 "short_row.values:2: garbled row, 11 fields" \
    judge "$(values short_row "cell_1 A Y !B rise fall 5 5 1e-10 1e-10 1.5e-10")" 1
expect bad_edge 1 "garbled row, edges up and fall" \
    judge "$(values bad_edge "cell_1 A Y !B up fall 5 5 1e-10 1e-10 B 1.5e-10")" 1
expect bad_point 1 "garbled row, point 5,x is not two indices" \
    judge "$(values bad_point "cell_1 A Y !B rise fall 5 x 1e-10 1e-10 B 1.5e-10")" 1
expect twice 1 "case cell_1 A !B rise at 5,5 a second time" \
    judge "$(values twice "$(row 1 5 100 100 150)" "$(row 1 5 100 100 150)")" 1
expect missing_case 1 "^FAIL 1 cases of 2$" judge "$(values missing_case "$(row 1 5 100 100 150)")" 2
expect empty 1 "^FAIL 0 cases of 6$" judge "$(values empty)"
expect no_file 1 "cannot read the values" judge "$work/absent.values"

echo "== Liberty lookup"
lookup() { "$check" --lookup "$@"; }
xnor=lib/ss/sg13g2_xnor2_1.lib
a221oi=lib/ss/sg13g2_a221oi_1.lib
expect when_low 0 "^delay_ns = 0\.261663$" lookup $xnor sg13g2_xnor2_1 A '!B' cell_fall 5 5
expect when_low_sense 0 "^sense = negative_unate$" lookup $xnor sg13g2_xnor2_1 A '!B' cell_fall 5 5
expect when_high 0 "^delay_ns = 0\.265061$" lookup $xnor sg13g2_xnor2_1 A B cell_rise 5 5
expect when_high_sense 0 "^sense = positive_unate$" lookup $xnor sg13g2_xnor2_1 A B cell_rise 5 5
expect no_when 0 "^sense = non_unate$" lookup $xnor sg13g2_xnor2_1 A - cell_rise 5 5
expect unate_point 0 "^delay_ns = 0\.436623$" lookup $a221oi sg13g2_a221oi_1 C1 - cell_rise 5 5
expect unate_slew 0 "^slew_ns = 0\.253007$" lookup $a221oi sg13g2_a221oi_1 C1 - cell_rise 5 5
expect unate_load 0 "^load_pF = 0\.0174738$" lookup $a221oi sg13g2_a221oi_1 C1 - cell_rise 5 5
expect last_point 0 "^slew_ns = 5\.84065$" lookup $a221oi sg13g2_a221oi_1 C1 - cell_fall 9 9
expect past_slews 1 "point 10,0 lies outside the 10 by 10 table" lookup $a221oi sg13g2_a221oi_1 C1 - cell_fall 10 0
expect past_loads 1 "point 0,10 lies outside the 10 by 10 table" lookup $a221oi sg13g2_a221oi_1 C1 - cell_fall 0 10
expect garbled_index 1 "--point 5x,5: 5x is not a whole number" lookup $a221oi sg13g2_a221oi_1 C1 - cell_fall 5x 5
expect wrong_table 1 "--table must be cell_rise or cell_fall, got rise_transition" \
    lookup $a221oi sg13g2_a221oi_1 C1 - rise_transition 5 5
expect unknown_when 1 "sg13g2_xnor2_1\.lib:[0-9]+: no output of cell sg13g2_xnor2_1 has a timing from A when A$" \
    lookup $xnor sg13g2_xnor2_1 A A cell_rise 5 5
expect when_on_unate 1 "sg13g2_a221oi_1\.lib:[0-9]+: no output of cell sg13g2_a221oi_1 has a timing from C1 when B1$" \
    lookup $a221oi sg13g2_a221oi_1 C1 B1 cell_rise 5 5
expect no_cell 1 "sg13g2_a221oi_1\.lib:[0-9]+: the library has no cell sg13g2_inv_1" \
    lookup $a221oi sg13g2_inv_1 C1 - cell_rise 5 5
expect no_library 1 "cannot read the Liberty" lookup "$work/absent.lib" cell_x A - cell_rise 0 0

# Write a Liberty of one cell with two timings of pin A over a two-by-two grid, and its input pins
liberty() {
    cat > "$work/$1.lib" <<'LIBERTY'
/* A test library */
library (test) {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (cell_x) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.011, 0.012", \
            "0.021, 0.022" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.031, 0.032", "0.041, 0.042");
        }
      }
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
  }
}
LIBERTY
    echo "$work/$1.lib"
}
base=$(liberty base)
expect first_row 0 "^delay_ns = 0\.012$" lookup "$base" cell_x A '!B' cell_rise 0 1
expect second_row 0 "^delay_ns = 0\.021$" lookup "$base" cell_x A '!B' cell_rise 1 0
expect second_timing 0 "^delay_ns = 0\.042$" lookup "$base" cell_x A B cell_rise 1 1
expect no_fall_table 1 "base\.lib:40: the timing has no cell_fall" lookup "$base" cell_x A B cell_fall 0 0
sed 's/when : "B";/when : "!B";/' "$base" > "$work/second_when.lib"
expect second_when 1 "second_when\.lib:40: a second timing of pin Y from A when !B" \
    lookup "$work/second_when.lib" cell_x A '!B' cell_rise 0 0
sed 's/"0.031, 0.032"/"0.031, 0.0x32"/' "$base" > "$work/garbled_value.lib"
expect garbled_value 1 "garbled_value\.lib:47: values row 1: not a number: '0\.0x32'" \
    lookup "$work/garbled_value.lib" cell_x A B cell_rise 0 0
sed 's/"0.031, 0.032", //' "$base" > "$work/short_values.lib"
expect short_values 1 "short_values\.lib:47: values: 1 rows, index_1 has 2 points" \
    lookup "$work/short_values.lib" cell_x A B cell_rise 0 0
sed 's/"0.041, 0.042"/"0.041, 0"/' "$base" > "$work/zero_value.lib"
expect zero_value 1 "zero_value\.lib:40: the cell_rise of the timing from A when B: the value at 1,1 is not positive" \
    lookup "$work/zero_value.lib" cell_x A B cell_rise 1 1
sed '/timing_sense : positive_unate;/d' "$base" > "$work/no_sense.lib"
expect no_sense 1 "no_sense\.lib:40: the cell_rise of the timing from A when B has no timing_sense" \
    lookup "$work/no_sense.lib" cell_x A B cell_rise 0 0
sed '0,/index_2 ("0.001, 0.01");/{/index_2 ("0.001, 0.01");/d}' "$base" > "$work/no_index_2.lib"
expect no_index_2 1 "no_index_2\.lib:31: cell_rise: missing index_2" \
    lookup "$work/no_index_2.lib" cell_x A '!B' cell_rise 0 0
sed 's/"1ns"/"1ps"/' "$base" > "$work/picoseconds.lib"
expect picoseconds 1 "time_unit is \"1ps\", not 1ns" lookup "$work/picoseconds.lib" cell_x A B cell_rise 0 0
sed 's/(1,pf)/(1,ff)/' "$base" > "$work/femtofarads.lib"
expect femtofarads 1 "capacitive_load_unit is not \(1,pf\)" lookup "$work/femtofarads.lib" cell_x A B cell_rise 0 0
sed '$d' "$base" > "$work/unclosed.lib"
expect unclosed 1 "unclosed\.lib:2: group library is not closed" lookup "$work/unclosed.lib" cell_x A B cell_rise 0 0
sed 's/^          index_1 ("0.01, 0.1");$/          index_1 "0.01, 0.1";/' "$base" > "$work/bare_index.lib"
expect bare_index 1 "bare_index\.lib:32: expected ':' or '\(' after index_1" \
    lookup "$work/bare_index.lib" cell_x A B cell_rise 0 0

echo "== report reader"
report() { "$check" --report "$@"; }
expect widest_pin 0 "^pin = C1$" report lib/ss/sg13g2_a221oi_1.report
expect widest_state 0 "^state = A1=1,A2=0,B1=1,B2=0$" report lib/ss/sg13g2_a221oi_1.report
expect widest_fastest 0 "^fastest = A1=0,A2=0,B1=0,B2=0$" report lib/ss/sg13g2_a221oi_1.report
expect widest_spread 0 "^spread_ns = 37\.279$" report lib/ss/sg13g2_a221oi_1.report
expect named_pin 0 "^fastest = A2=1,B1=0,B2=0,C1=0$" report lib/ss/sg13g2_a221oi_1.report A1
expect when_arcs 0 "^when_arc = positive_unate B B=1$" report lib/ss/sg13g2_xnor2_1.report A
expect when_sense 0 "^sense = non_unate$" report lib/ss/sg13g2_xnor2_1.report A

# Write a report of two arcs with the given candidate lines of pin P and pin Q
report_file() {
    local file=$work/$1.report
    printf '%s\n' "# A test report" "arc P -> Y negative_unate state Q=1 R=0" "$2" \
        "arc Q -> Y negative_unate state P=1 R=0" "$3" > "$file"
    echo "$file"
}
p_wide=$(printf '%s\n' "  candidate Q=1 R=0 sum 3 ns" "  candidate Q=1 R=1 sum 1 ns")
q_narrow=$(printf '%s\n' "  candidate P=1 R=0 sum 3 ns" "  candidate P=1 R=1 sum 2 ns")
p_narrow=$(printf '%s\n' "  candidate Q=1 R=1 sum 2 ns" "  candidate Q=1 R=0 sum 3 ns")
q_wide=$(printf '%s\n' "  candidate P=1 R=1 sum 1 ns" "  candidate P=1 R=0 sum 3 ns")
expect wider_first 0 "^pin = P$" report "$(report_file wider_first "$p_wide" "$q_narrow")"
expect wider_second 0 "^pin = Q$" report "$(report_file wider_second "$p_narrow" "$q_wide")"
expect fastest_last 0 "^fastest = Q=1,R=1$" report "$(report_file fastest_last "$p_wide" "$q_narrow")"
expect fastest_first 0 "^fastest = P=1,R=1$" report "$(report_file fastest_first "$p_narrow" "$q_wide")"
expect not_slowest 1 "the recorded state Q=1,R=0 of pin P is not the slowest candidate, Q=1,R=1 is" \
    report "$(report_file not_slowest "$(printf '%s\n' "  candidate Q=1 R=0 sum 1 ns" "  candidate Q=1 R=1 sum 3 ns")" \
        "$q_narrow")"
expect not_candidate 1 "the recorded state Q=1,R=0 of pin P is not a candidate" \
    report "$(report_file not_candidate "$(printf '%s\n' "  candidate Q=0 R=0 sum 1 ns" "  candidate Q=1 R=1 sum 3 ns")" \
        "$q_narrow")"
expect garbled_sum 1 "garbled_sum.report:3: candidate sum \"3x\" is not a number" \
    report "$(report_file garbled_sum "  candidate Q=1 R=0 sum 3x ns" "$q_narrow")"
expect no_unit 1 "garbled_sum_unit.report:3: garbled candidate line" \
    report "$(report_file garbled_sum_unit "  candidate Q=1 R=0 sum 3" "$q_narrow")"
expect garbled_state 1 "side state \"R=2\" is not PIN=0 or PIN=1" \
    report "$(report_file garbled_state "  candidate Q=1 R=2 sum 3 ns" "$q_narrow")"
expect no_sums 1 "no arc lists two candidate sums" \
    report "$(report_file no_sums "  candidate Q=1 R=0" "  candidate P=1 R=0")"
expect absent_pin 1 "no arc of pin S" report "$(report_file absent_pin "$p_wide" "$q_narrow")" S
printf '%s\n' "arc P -> Y negative_unate state Q=1" "arc P -> Y negative_unate state Q=0" > "$work/twice.report"
expect arc_twice 1 "twice.report:2: a second arc of pin P" report "$work/twice.report" P
printf '%s\n' "arc P -> Y negative_unate Q=1" > "$work/garbled_arc.report"
expect garbled_arc 1 "garbled_arc.report:1: garbled arc line" report "$work/garbled_arc.report" P
printf '%s\n' "arc A -> Y non_unate state B=0" "  when_arc negative_unate state B=0 when !B sum 1 ps" \
    > "$work/garbled_when.report"
expect garbled_when 1 "garbled_when.report:2: garbled when_arc line" report "$work/garbled_when.report" A
printf '%s\n' "arc A -> Y non_unate state B=0" "  when_arc non_unate state B=0 when !B sum 1 ns" \
    > "$work/when_not_unate.report"
expect when_not_unate 1 "when arc sense non_unate is not unate" report "$work/when_not_unate.report" A
: > "$work/empty.report"
expect empty_report 1 "no arc lines" report "$work/empty.report"
expect no_report 1 "cannot read the report" report "$work/absent.report"

echo "== run with a stand-in gupi"
# Write a stand-in gupi whose header prints the kit's thresholds and whose simulate prints the delay
# of each run name from the file delays, the output levels that its output edge gives, and logs the
# window. A name in the file fails makes the run fail, one in flipped starts the output on the
# wrong rail, and one in unsettled leaves the output short of its rail for the given count of runs.
# Its lookup is the real gupi's, so that the run reads the libraries given.
stand_in() {
    local folder=$work/$1
    mkdir -p "$folder"
    printf '%s\n' "input_threshold_pct_rise = 50" "input_threshold_pct_fall = 50" \
        "output_threshold_pct_rise = 50" "output_threshold_pct_fall = 50" \
        "slew_lower_threshold_pct_rise = 20" "slew_upper_threshold_pct_rise = 80" \
        "slew_lower_threshold_pct_fall = 20" "slew_upper_threshold_pct_fall = 80" \
        "slew_derate_from_library = 1" > "$folder/header"
    : > "$folder/delays"
    : > "$folder/fails"
    : > "$folder/flipped"
    : > "$folder/unsettled"
    cat > "$folder/gupi" <<'STAND_IN'
#!/usr/bin/env bash
here=$(dirname "$0")
case $1 in
header)
    cat "$here/header"
    ;;
lookup)
    exec "$REAL_GUPI" "$@"
    ;;
simulate)
    for argument in "$@"; do
        case $argument in
        state_check_*) name=$argument ;;
        output_edge=*) edge=${argument#output_edge=} ;;
        vdd=*) vdd=${argument#vdd=} ;;
        stop=*) stop=${argument#stop=} ;;
        ramp=*) ramp=${argument#ramp=} ;;
        esac
    done
    echo "$name $stop $ramp" >> "$here/log"
    if grep -q -x "$name" "$here/fails"; then echo "ngspice exited with code 1"; exit 1; fi
    delay=$(awk -v name="$name" '$1 == name { print $2 }' "$here/delays")
    if [ -z "$delay" ]; then echo "no delay for $name"; exit 1; fi
    if [ "$edge" = RISE ]; then start=0 settle=$vdd; else start=$vdd settle=0; fi
    if grep -q -x "$name" "$here/flipped"; then swap=$start start=$settle settle=$swap; fi
    limit=$(awk -v name="$name" '$1 == name { print $2 }' "$here/unsettled")
    runs=$(grep -c "^$name " "$here/log")
    if [ -n "$limit" ] && [ "$runs" -le "$limit" ]; then settle=0.5; fi
    printf '%s\n' "delay = $delay" "start = $start" "settle = $settle"
    ;;
esac
STAND_IN
    chmod +x "$folder/gupi"
    echo "$folder"
}

# Write the library folder: the committed a221oi_1, and an xnor2_1 whose when B delays are half as
# long again, so that at the middle point they lie far from the when !B ones, as the committed ones do not
libraries() {
    local folder=$work/libraries_$1
    mkdir -p "$folder"
    cp lib/ss/sg13g2_a221oi_1.lib lib/ss/sg13g2_a221oi_1.report lib/ss/sg13g2_xnor2_1.report "$folder"
    awk '/timing \(\)/ { when_b = 0 } /when : "B";/ { when_b = 1 }
        /^ *cell_(rise|fall) \(/ { delay = 1 } /^ *(rise|fall)_transition \(/ { delay = 0 }
        when_b && delay && /^ *"/ {
            lead = $0; sub(/".*/, "", lead)
            body = $0; sub(/^ *"/, "", body); sub(/".*/, "", body)
            tail = $0; sub(/^ *"[^"]*/, "", tail)
            count = split(body, items, ", ")
            body = ""
            for (k = 1; k <= count; k++) body = body (k > 1 ? ", " : "") sprintf("%.6g", items[k] * 1.5)
            print lead "\"" body tail
            next
        }
        { print }' lib/ss/sg13g2_xnor2_1.lib > "$folder/sg13g2_xnor2_1.lib"
    echo "$folder"
}

# Write the delay of a run name as its table point times a factor, looking each point up once
declare -A table_points
delay() {
    local folder=$1 libraries=$2 name=$3 factor=$8 point=${3##*_p} value key
    key="$2 $4 $5 $6 $7 $point"
    if [ -z "${table_points[$key]:-}" ]; then
        table_points[$key]=$("$check" --lookup "$libraries/$4.lib" "$4" "$5" "$6" "$7" "${point%_*}" "${point#*_}" |
            awk '$1 == "delay_ns" { print $3 }')
    fi
    value=${table_points[$key]}
    awk -v v="$value" -v f="$factor" -v n="$name" 'BEGIN { printf "%s %.9ge-9\n", n, v * f }' >> "$folder/delays"
}

# Write the delays of every run: the held runs on their tables, the fastest a221oi_1 state at input
# fall 30% under the table and at input rise 1% over it in the middle, on the table over the searched
# sub-grid, and 20% and 10% under it at the two points given
runs() {
    local folder=$1 libraries=$2 strong=$3 weak=$4 point i j factor
    delay "$folder" "$libraries" state_check_sg13g2_xnor2_1_A_B0_rise_p5_5 sg13g2_xnor2_1 A '!B' cell_fall 1
    delay "$folder" "$libraries" state_check_sg13g2_xnor2_1_A_B0_fall_p5_5 sg13g2_xnor2_1 A '!B' cell_rise 1
    delay "$folder" "$libraries" state_check_sg13g2_xnor2_1_A_B1_rise_p5_5 sg13g2_xnor2_1 A B cell_rise 1
    delay "$folder" "$libraries" state_check_sg13g2_xnor2_1_A_B1_fall_p5_5 sg13g2_xnor2_1 A B cell_fall 1
    local held=state_check_sg13g2_a221oi_1_C1_A11_A20_B11_B20 fastest=state_check_sg13g2_a221oi_1_C1_A10_A20_B10_B20
    delay "$folder" "$libraries" ${held}_rise_p5_5 sg13g2_a221oi_1 C1 - cell_fall 1
    delay "$folder" "$libraries" ${held}_fall_p5_5 sg13g2_a221oi_1 C1 - cell_rise 1
    delay "$folder" "$libraries" ${fastest}_fall_p5_5 sg13g2_a221oi_1 C1 - cell_rise 0.7
    for i in 0 2 5 7 9; do
        for j in 0 2 5 7 9; do
            point=${i}_$j factor=1
            if [ "$point" = 5_5 ]; then factor=1.01; fi
            if [ "$point" = "$strong" ]; then factor=0.8; fi
            if [ "$point" = "$weak" ]; then factor=0.9; fi
            delay "$folder" "$libraries" ${fastest}_rise_p$point sg13g2_a221oi_1 C1 - cell_fall $factor
        done
    done
    for point in $strong $weak; do
        if [ "$point" = none ]; then continue; fi
        delay "$folder" "$libraries" ${held}_rise_p$point sg13g2_a221oi_1 C1 - cell_fall 1
    done
}

# Run the whole check with a stand-in gupi and a library folder
run() {
    GUPI=$1/gupi LIBRARIES=$2 "$check" "$1/out"
}

libraries=$(libraries good)
# Agree everywhere, with one run that settles only in a window doubled twice
folder=$(stand_in agree)
runs "$folder" "$libraries" 9_7 0_2
echo "state_check_sg13g2_xnor2_1_A_B0_rise_p5_5 2" > "$folder/unsettled"
expect agree 0 "^PASS all 6 cases lie within 5% or 2 ps, and every swapped state lies past it" \
    run "$folder" "$libraries"
expect_in agree_point agree "the states differ most at point 9,7 \(5\.84065 ns, 0\.0724026 pF\)"
expect_in agree_within agree "at point 5,5 the fastest state A1=0,A2=0,B1=0,B2=0 lies within 5% or 2 ps of the table"
expect_in agree_unsettled agree "run state_check_sg13g2_xnor2_1_A_B0_rise_p5_5: the output ends at 0\.5 V"
# Check that the runs use the kit's thresholds and the characteriser's window, doubled twice for the late run
for window in 1.76711542e-09 3.53423084e-09 7.06846168e-09; do
    count=$((count + 1))
    if grep -q -x "state_check_sg13g2_xnor2_1_A_B0_rise_p5_5 $window 3.34715e-10" "$folder/log"; then
        echo "pass window_$window (a 0.334715 ns ramp in a $window s window)"
    else
        echo "FAIL window_$window: expected a 0.334715 ns ramp in a $window s window"
        grep "xnor2_1_A_B0_rise_p5_5" "$folder/log" | sed 's/^/   /'
        failures=$((failures + 1))
    fi
done
folder=$(stand_in earlier)
runs "$folder" "$libraries" 0_2 9_7
expect earlier_point 0 "the states differ most at point 0,2 \(0\.005 ns, 0\.00207175 pF\)" run "$folder" "$libraries"
folder=$(stand_in nowhere)
runs "$folder" "$libraries" none none
expect nowhere 1 "^FAIL case sg13g2_a221oi_1 C1 A1=1,A2=0,B1=1,B2=0 rise: the swapped state lies within" \
    run "$folder" "$libraries"
expect_in nowhere_said nowhere "no searched point lies farther from the table than the middle one"
folder=$(stand_in committed_xnor)
runs "$folder" lib/ss 9_7 0_2
expect committed_xnor 0 "^PASS all 6 cases lie within" run "$folder" lib/ss

# Fault five different runs at once: a failed run, an output on the wrong rail, one that never
# settles, a held run just past the bound, and a garbled delay
folder=$(stand_in faults)
runs "$folder" "$libraries" 9_7 0_2
echo state_check_sg13g2_xnor2_1_A_B1_fall_p5_5 > "$folder/fails"
echo state_check_sg13g2_xnor2_1_A_B1_rise_p5_5 > "$folder/flipped"
echo "state_check_sg13g2_xnor2_1_A_B0_rise_p5_5 9" > "$folder/unsettled"
awk '$1 == "state_check_sg13g2_xnor2_1_A_B0_fall_p5_5" { printf "%s %.9g\n", $1, $2 / 0.9499; next }
    $1 == "state_check_sg13g2_a221oi_1_C1_A11_A20_B11_B20_fall_p5_5" { print $1, "4.3x-10"; next } { print }' \
    "$folder/delays" > "$folder/delays.new"
mv "$folder/delays.new" "$folder/delays"
expect faults 1 "^FAIL a run or a lookup failed" run "$folder" "$libraries"
expect_in run_fails faults "^FAIL ngspice run state_check_sg13g2_xnor2_1_A_B1_fall_p5_5"
expect_in flipped faults "run state_check_sg13g2_xnor2_1_A_B1_rise_p5_5: the output starts at 1\.08 V, not at the 0 V"
expect_in never_settles faults \
    "FAIL run state_check_sg13g2_xnor2_1_A_B0_rise_p5_5: the output has not settled after 3 doublings"
expect_in held_slow faults "sg13g2_xnor2_1 +A->Y +!B +fall->rise 5,5 .* -5\.01% MISS"
expect_in garbled_delay faults \
    "FAIL no positive delay, start and settle in .*state_check_sg13g2_a221oi_1_C1_A11_A20_B11_B20_fall_p5_5.txt"
expect_in faults_summary faults "^FAIL 1 misses, 5 missing values"
expect_in faults_unjudged faults "^FAIL case sg13g2_xnor2_1 A B rise: no swapped state was judged$"

# Swap the when of the two timings of A, first without their senses, then with them
swapped=$(libraries swapped_when)
awk '/related_pin : "A";/ { a = 1 } /related_pin : "B";/ { a = 0 }
    a && /when : "!B";/ { sub(/"!B"/, "\"B\""); print; next }
    a && /when : "B";/ { sub(/"B"/, "\"!B\""); print; next } { print }' \
    "$libraries/sg13g2_xnor2_1.lib" > "$swapped/sg13g2_xnor2_1.lib"
folder=$(stand_in swapped_when)
runs "$folder" "$libraries" 9_7 0_2
expect swapped_when 1 "FAIL the timing of A when !B is positive_unate in .*, its report arc negative_unate" \
    run "$folder" "$swapped"
swapped=$(libraries swapped_sense)
awk '/related_pin : "A";/ { a = 1 } /related_pin : "B";/ { a = 0 }
    a && /timing_sense : negative_unate;/ { sub(/negative/, "positive"); print; next }
    a && /timing_sense : positive_unate;/ { sub(/positive/, "negative"); print; next }
    a && /when : "!B";/ { sub(/"!B"/, "\"B\""); print; next }
    a && /when : "B";/ { sub(/"B"/, "\"!B\""); print; next } { print }' \
    "$libraries/sg13g2_xnor2_1.lib" > "$swapped/sg13g2_xnor2_1.lib"
folder=$(stand_in swapped_sense)
runs "$folder" "$libraries" 9_7 0_2
expect swapped_sense 1 "sg13g2_xnor2_1 +A->Y +!B +rise->fall 5,5 .* MISS" run "$folder" "$swapped"
swapped=$(libraries slowest_not_kept)
sed -i 's/^\(arc C1 -> Y negative_unate state\) A1=1 A2=0 B1=1 B2=0$/\1 A1=0 A2=1 B1=1 B2=0/' \
    "$swapped/sg13g2_a221oi_1.report"
folder=$(stand_in slowest_not_kept)
runs "$folder" "$libraries" 9_7 0_2
expect slowest_not_kept 1 "recorded state A1=0,A2=1,B1=1,B2=0 of pin C1 is not the slowest candidate" \
    run "$folder" "$swapped"
swapped=$(libraries no_report)
rm "$swapped/sg13g2_xnor2_1.report"
folder=$(stand_in no_report)
expect no_report 1 "FAIL cannot read the arc of A from .*sg13g2_xnor2_1.report" run "$folder" "$swapped"
folder=$(stand_in no_threshold)
runs "$folder" "$libraries" 9_7 0_2
sed -i '/output_threshold_pct_rise/d' "$folder/header"
expect no_threshold 1 "FAIL no output_threshold_pct_rise in the header" run "$folder" "$libraries"

echo "$((count - failures)) passed, $failures failed"
exit $((failures > 0))
