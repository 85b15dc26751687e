#!/bin/sh
# Figures of a logic log

# Take the log and the names, each printed once as a whole number
if [ $# -lt 2 ]; then
  echo "usage: $0 LOG NAME... (NAME:positive for a figure that must be above 0)" >&2
  exit 2
fi
log=$1
shift
if [ ! -s "$log" ]; then
  echo "error: $log is missing or empty" >&2
  exit 1
fi

status=0
for argument in "$@"; do
  name=${argument%:positive}

  # Count the lines that print the figure at all, then the well-formed ones
  printed=$(grep -c -E "^[[:space:]]*$name[[:space:]]*=" "$log")
  values=$(sed -n -E "s/^$name = ([0-9]+)\$/\1/p" "$log")
  count=$(printf '%s\n' "$values" | grep -c -E '^[0-9]+$')
  if [ "$printed" -ne 1 ] || [ "$count" -ne 1 ]; then
    echo "error: $log prints $name $printed times, $count of them as a whole number (expected once)" >&2
    status=1
    continue
  fi
  if [ "$argument" != "$name" ] && [ "$values" -eq 0 ]; then
    echo "error: $log has $name = 0, so nothing was checked" >&2
    status=1
    continue
  fi
  echo "read $name = $values from $log" >&2
done
exit $status
