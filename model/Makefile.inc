MODEL_RECORDS := build/model/records

.PHONY: model-records

# Access time, energy and standby current of the model over temperature and supply, for the
# datasheet: typical process over temperature at 1.8 V and over supply at 25 C, and fast process
# at 1.98 V over temperature. The transistor read is left out, so signoff reports the agreement
# rows unmeasured in these runs, and its exit status is ignored. records.py fails on any run
# that left no figures.
model-records: $(COSIM_LIB) $(REDUCED_COLUMN)
	rm -rf $(MODEL_RECORDS)
	mkdir -p $(MODEL_RECORDS)
	-MODEL_BENCH_SKIP_TRANSISTORS=1 signoff sim signoff/kiedualport.toml model -j 2 --corner tt \
		--at temp=0,25,70 --out $(MODEL_RECORDS)/temp >$(MODEL_RECORDS)/temp.log 2>&1
	-MODEL_BENCH_SKIP_TRANSISTORS=1 signoff sim signoff/kiedualport.toml model -j 2 --corner tt \
		--at vdd=1.62,1.8,1.98 --out $(MODEL_RECORDS)/vdd >$(MODEL_RECORDS)/vdd.log 2>&1
	-MODEL_BENCH_SKIP_TRANSISTORS=1 signoff sim signoff/kiedualport.toml model -j 2 --corner ff_hot \
		--at temp=0,25,70 --out $(MODEL_RECORDS)/fast >$(MODEL_RECORDS)/fast.log 2>&1
	python3 model/records.py $(MODEL_RECORDS)/temp $(MODEL_RECORDS)/vdd $(MODEL_RECORDS)/fast --count 9 \
		--csv $(MODEL_RECORDS)/model_records.csv
