#!/usr/bin/env bash
# make test stages
set -u
python=${PYTHON:-.venv/bin/python}
status=0
summary=()

stage() {
    local name=$1
    shift
    echo "=== stage $name: $*"
    local start=$SECONDS
    "$@"
    local code=$?
    local took=$((SECONDS - start))
    summary+=("$(printf '%-12s %4d s  exit %d' "$name" "$took" "$code")")
    if [ $code -ne 0 ]; then
        echo "=== stage $name failed with exit $code after $took s"
        status=$code
    fi
    return $code
}

# Invariant tests run ahead of the rest of pytest
stage pytest "$python" -m pytest -v tests/test_invariants.py tests \
    && stage cells "$python" -m gravel.library --out build \
    && stage extract signoff extract signoff/gravel.toml \
    && stage char "$python" -m gravel.char --out build \
    && stage hand "$python" -m gravel.char.handcheck --out build \
    && stage kit make --no-print-directory kit-extracted \
    && stage block make --no-print-directory block-flow \
    && stage signoff signoff run signoff/gravel.toml

echo "=== signoff/pending"
cat signoff/pending
echo "=== stage times"
printf '%s\n' "${summary[@]}"
exit $status
