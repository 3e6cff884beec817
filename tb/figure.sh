# Figure lines of a logic bench log

# Print the value of a bench's one "NAME = N" line, or fail unless there is exactly one
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -cE "^$name = [0-9]+$" "$log" || true)
    if [ "$lines" != 1 ]; then
        echo "error: $log has $lines '$name = N' lines" >&2
        exit 1
    fi
    grep -E "^$name = [0-9]+$" "$log" | sed "s/^$name = //"
}
