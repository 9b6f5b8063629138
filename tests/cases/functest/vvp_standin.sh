#!/bin/sh
# stands in for vvp: notes its start, waits for the test's go file (a bounded count of polls), then runs the real vvp
echo "$PWD" >> "${PORTAGE_STANDIN_STARTED:-/dev/null}"
polls=0
while [ ! -e "${PORTAGE_STANDIN_GO:-/}" ] && [ "$polls" -lt 3000 ]; do
    sleep 0.01
    polls=$((polls + 1))
done
exec "$PORTAGE_STANDIN_VVP" "$@"
