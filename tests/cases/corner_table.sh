# Corner table reader for the case scripts
#
# Source this file from a script that runs in the project root. corner_field CORNER COLUMN
# prints the field of corners/corners.table in that row and column.

# Read a field of the corner table
corner_field() {
    awk -v corner="$1" -v column="$2" '
        /^#/ || NF == 0 { next }
        !header { for (i = 1; i <= NF; i++) index_of[$i] = i; header = 1; next }
        $1 == corner { print $(index_of[column]) }' corners/corners.table
}
