cd /work/main && bash -e -o pipefail -c 'python3 tools/snm.py butterfly.txt'
