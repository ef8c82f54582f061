/work/wt-mon/target/release/deps/darling_macro-d08a06d7762edf63.d: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/darling_macro-0.10.2/src/lib.rs

/work/wt-mon/target/release/deps/libdarling_macro-d08a06d7762edf63.so: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/darling_macro-0.10.2/src/lib.rs

/root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/darling_macro-0.10.2/src/lib.rs:
