# Sourced by the bench scripts that run simulations in the background.

# Ends a process and every process under it, deepest first
kill_tree() {
  local child
  for child in $(awk -v parent="$1" '$4 == parent { print $1 }' /proc/[0-9]*/stat 2> /dev/null); do
    kill_tree "$child"
  done
  kill "$1" 2> /dev/null || true
}
