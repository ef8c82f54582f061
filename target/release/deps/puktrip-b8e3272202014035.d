/work/wt-mon/target/release/deps/puktrip-b8e3272202014035.d: src/main.rs

/work/wt-mon/target/release/deps/puktrip-b8e3272202014035: src/main.rs

src/main.rs:
