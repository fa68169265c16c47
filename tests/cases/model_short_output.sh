#!/bin/sh
for argument in "$@"; do
  case "$argument" in
    +out=*) out="${argument#+out=}" ;;
  esac
done
printf '1 0.25\n2 -0.25\n' > "$out"
