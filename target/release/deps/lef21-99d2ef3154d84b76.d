/work/wt-mon/target/release/deps/lef21-99d2ef3154d84b76.d: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/lef21-0.2.0/src/lib.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/lef21-0.2.0/src/read.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/lef21-0.2.0/src/write.rs

/work/wt-mon/target/release/deps/liblef21-99d2ef3154d84b76.rlib: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/lef21-0.2.0/src/lib.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/lef21-0.2.0/src/read.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/lef21-0.2.0/src/write.rs

/work/wt-mon/target/release/deps/liblef21-99d2ef3154d84b76.rmeta: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/lef21-0.2.0/src/lib.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/lef21-0.2.0/src/read.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/lef21-0.2.0/src/write.rs

/root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/lef21-0.2.0/src/lib.rs:
/root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/lef21-0.2.0/src/read.rs:
/root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/lef21-0.2.0/src/write.rs:
